* Proportional charge pump

.subckt cp_prop up upb dn dnb ibias pre vmid c0 c1 c2 c3 vprop vdd vss

*** code logic (static): ck passes a cell's gate to its line, nk = NOT ck holds it at its rail
XIpn preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; static: minimum size
XIpp preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   ; 2x for a mid-rail threshold
XI0n n0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI0p n0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI1n n1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1p n1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2n n2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2p n2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI3n n3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3p n3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

*** steering-switch drivers, pre folded in (pre = 1 steers both pumps into vmid):
*** gup_p = NAND(up,preb) -> up switch to vprop;  gup_m = NOR(upb,pre) -> up switch to vmid
*** gdn_p = NOR(dnb,pre)  -> dn switch to vprop;  gdn_m = NAND(dn,preb) -> dn switch to vmid
XGU1 gup_p up xgu vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29        ; NAND stack 2x: drives the 8 um switch gate (~15 fF)
XGU2 xgu preb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XGU3 gup_p up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGU4 gup_p preb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGD1 gup_m upb ygd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29       ; NOR stack: PMOS 2x for series, 2x for mobility
XGD2 ygd pre vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58
XGD3 gup_m upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGD4 gup_m pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHU1 gdn_p dnb yhu vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29       ; NOR: strong pull-up so dn turns on with up
XHU2 yhu pre vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58
XHU3 gdn_p dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHU4 gdn_p pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHD1 gdn_m dn xhd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29        ; NAND, same as the up one
XHD2 xhd preb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XHD3 gdn_m dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHD4 gdn_m preb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

*** NMOS reference: ibias (10 uA) into a diode of 2 unit cells -> unit = 5 uA
XNR ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit cell x2; L=4: output resistance and flicker; W=8: Vdsat for vprop down to vmid-0.5

*** PMOS reference: 2 NMOS units (10 uA) pulled through a diode of 2 PMOS units
XNP pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=8.08 l=4 m=2 ad=2.34 as=2.34 pd=16.74 ps=16.74   ; dn cell +1%: offsets its low Vds (vdd-Vsg_p ~0.55 V vs ~0.85 V at the dn cells)
XPR pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58    ; PMOS unit x2; L=4: output resistance; W=16: Vdsat for vprop up to vmid+0.5 at 1.71 V

*** cells (1 + c0 + 2 c1 + 4 c2 + 8 c3 units of 5 uA), running always; pre steers them into vmid
* An unselected cell's gate is held at its rail, so that its channel is off and adds no
* code-dependent charge to nsum and psum. A selected gate charges from its line when the code
* changes, which happens while pre holds the loop open.
XNC nsum ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     ; dn base unit, always on
XN0 nsum gn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGN0 gn0 c0 ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; gate to the line: ~0.7 kohm, its noise under the cell's own
XHN0 gn0 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; unselected: gate at vss
XN1 nsum gn1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGN1 gn1 c1 ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHN1 gn1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2 nsum gn2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGN2 gn2 c2 ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHN2 gn2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN3 nsum gn3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGN3 gn3 c3 ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHN3 gn3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPC psum pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=1 ad=4.64 as=4.64 pd=32.58 ps=32.58     ; up base unit, always on
XP0 psum gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XGP0 gp0 c0 pbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; NMOS pass: pbias sits near a PMOS pass's threshold
XHP0 gp0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; unselected: gate at vdd
XP1 psum gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XGP1 gp1 c1 pbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP1 gp1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 psum gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XGP2 gp2 c2 pbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP2 gp2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3 psum gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XGP3 gp3 c3 pbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP3 gp3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*** steering pairs into vprop or vmid, vprop's lock level: the cell drains barely move
* minimum L for speed; widths for < 0.1 V drop at 80 uA
XSUP vprop gup_p psum vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58     ; up=1: into vprop; W=8 keeps the ss up current at vmid+0.5
XSUD vmid gup_m psum vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58       ; up=0: into vmid (same size: same psum level)
XSDN vprop gdn_p nsum vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      ; dn=1: out of vprop
XSDD vmid gdn_m nsum vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      ; dn=0: out of vmid

*** pre: transmission gate vprop-vmid (a few kohm beside R_P = 10 k)
XTN vprop pre vmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; ~2 kohm at mid-rail (tie 1.75 k with R_P), ~10 fF on vprop
XTP vprop preb vmid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; helps at the high end of vmid

*** loop filter: R_P = 10 kohm poly (1.41 um wide for matching/voltage coefficient), C_P = 1 pF MIM
XRP vprop vmid vss sky130_fd_pr__res_high_po w=1.41 l=42.2    ; 221 ohm head + 325 ohm/sq body = 10.0 k
XCP vprop vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2          ; (22.35 um)^2 x 2 fF/um^2 = 1.0 pF: f_3 = 16 MHz

*** wire loads until drawn (estimates)
Cw1 psum vss 15f    ; 16-unit PMOS bank span + steering sources
Cw2 nsum vss 10f    ; 16-unit NMOS bank span + steering sources
Cw3 pbias vss 10f   ; gate line across the PMOS array
Cw4 ibias vss 10f   ; gate line across the NMOS array
Cw5 vprop vss 5f    ; output node inside the block (to R_P, C_P, TG)
Cw6 preb vss 4f    ; to four drivers
Cw7 n0 vss 2f
Cw8 n1 vss 2f
Cw9 n2 vss 3f
Cw10 n3 vss 4f
Cw28 gup_p vss 3f    ; driver to switch gate, short
Cw29 gup_m vss 3f
Cw30 gdn_p vss 3f
Cw31 gdn_m vss 3f
Cw32 xgu vss 1f
Cw33 ygd vss 1f
Cw34 yhu vss 1f
Cw35 xhd vss 1f
Cw36 gn0 vss 1f    ; cell gates, local
Cw37 gn1 vss 1f
Cw38 gn2 vss 1f
Cw39 gn3 vss 2f
Cw40 gp0 vss 1f
Cw41 gp1 vss 1f
Cw42 gp2 vss 1f
Cw43 gp3 vss 2f
.ends cp_prop
