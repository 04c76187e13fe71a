* cp_prop: proportional charge pump, (C+1)*5 uA steered into R_P (10 k) to vmid, C_P 1 pF.
* Ports: up upb dn dnb ibias pre vmid c0 c1 c2 c3 vprop vdd vss   (order is the interface)
* Figures at tt: see /work/dev/cp_prop/REPORT.md (I_P at C=9, up/dn match over vmid+-0.5 V,
*   mean vprop offset at lock, power).
*
* Topology: binary-weighted current cells (1 always + 1,2,4,8 by code) switched at their
* sources by the static code; the summed currents run continuously and are steered by
* differential switch pairs either into vprop or into vmid. vmid is where vprop rests at
* lock, so the cell drains barely move when a pulse starts or ends (no charge sharing),
* and vmid sees almost no net current (up current flows in, dn current flows out).
* pre = 1 opens every code/base source switch (both pumps off, the bias branches stay up
* so release is immediate) and closes a transmission gate vprop-vmid.
.subckt cp_prop up upb dn dnb ibias pre vmid c0 c1 c2 c3 vprop vdd vss

*** control logic: preb, and per bit k: nk = NAND(ck, preb) (PMOS side), ek = NOT nk (NMOS side)
XIpn preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   ; static logic: minimum size
XIpp preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15   ; 2x for balanced threshold
XA0a n0 c0 xa0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15      ; NAND2 stack: 2x minimum
XA0b xa0 preb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XA0c n0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XA0d n0 preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB0n e0 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ; inverter, static
XB0p e0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XA1a n1 c1 xa1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XA1b xa1 preb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XA1c n1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XA1d n1 preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB1n e1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB1p e1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XA2a n2 c2 xa2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XA2b xa2 preb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XA2c n2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XA2d n2 preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB2n e2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB2p e2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XA3a n3 c3 xa3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XA3b xa3 preb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XA3c n3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XA3d n3 preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB3n e3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB3p e3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

*** NMOS reference: ibias (10 uA) into a diode of 2 unit cells -> unit = 5 uA
XNR ibias ibias nrs vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=2   ; unit cell x2; L=4: output resistance, flicker
XNRS nrs vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2    ; always-on copy of the code switch: equal source drop

*** PMOS reference: 2 NMOS units (10 uA) pulled through a diode of 2 PMOS units
XNP pbias ibias nps vss sky130_fd_pr__nfet_01v8 w=8.08 l=4 m=2   ; dn cell +1%: offsets its low Vds (vdd-Vsg_p ~0.55 V vs ~0.85 V at the dn cells)
XNPS nps vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
XPR pbias pbias prs vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=2    ; PMOS unit x2; L=4: output resistance
XPRS prs vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2    ; always-on copy of the code switch

*** dn pump cells into node nsum (1 + c0 + 2 c1 + 4 c2 + 8 c3 units of 5 uA)
XNC nsum ibias nsb vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=1     ; base unit, on unless pre
XNCS nsb preb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1   ; source switch: ~3 mV drop per unit
XN0 nsum ibias ns0 vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=1
XN0S ns0 e0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XN1 nsum ibias ns1 vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=2
XN1S ns1 e1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
XN2 nsum ibias ns2 vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=4
XN2S ns2 e2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4
XN3 nsum ibias ns3 vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=8
XN3S ns3 e3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8

*** up pump cells into node psum
XPC psum pbias psb vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=1     ; base unit, on unless pre
XPCS psb pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1    ; source switch: ~8 mV drop per unit
XP0 psum pbias ps0 vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=1
XP0S ps0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
XP1 psum pbias ps1 vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=2
XP1S ps1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2
XP2 psum pbias ps2 vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=4
XP2S ps2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4
XP3 psum pbias ps3 vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=8
XP3S ps3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=8

*** steering pairs: minimum L for speed; widths for < 0.1 V drop at 80 uA
XSUP vprop upb psum vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15     ; up=1: into vprop
XSUD vmid up psum vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15       ; up=0: into vmid (same size: same psum level)
XSDN vprop dn nsum vss sky130_fd_pr__nfet_01v8 w=3 l=0.15      ; dn=1: out of vprop
XSDD vmid dnb nsum vss sky130_fd_pr__nfet_01v8 w=3 l=0.15      ; dn=0: out of vmid

*** pre: transmission gate vprop-vmid (a few kohm against R_P = 10 k is enough, small for low load)
XTN vprop pre vmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTP vprop preb vmid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15

*** loop filter: R_P = 10 kohm poly (1.41 um wide for matching/voltage coefficient), C_P = 1 pF MIM
XRP vprop vmid vss sky130_fd_pr__res_high_po w=1.41 l=42.2    ; 221 ohm head + 325 ohm/sq body = 10.0 k
XCP vprop vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2          ; (22.35 um)^2 x 2 fF/um^2 = 1.0 pF: f_3 = 16 MHz

*** wire loads until drawn (estimates, include drain junctions that the model leaves out)
Cw1 psum vss 30f    ; 16 PMOS unit drains (128 um) + steering sources
Cw2 nsum vss 20f    ; 16 NMOS unit drains (64 um) + steering sources
Cw3 pbias vss 10f   ; gate line across the PMOS array
Cw4 ibias vss 10f   ; gate line across the NMOS array
Cw5 vprop vss 5f    ; output node inside the block (to R_P, C_P, TG)
Cw6 preb vss 3f
Cw7 n0 vss 2f
Cw8 n1 vss 2f
Cw9 n2 vss 3f
Cw10 n3 vss 4f
Cw11 e0 vss 2f
Cw12 e1 vss 2f
Cw13 e2 vss 3f
Cw14 e3 vss 4f
Cw15 nrs vss 1f
Cw16 nps vss 1f
Cw17 prs vss 1f
Cw18 psb vss 1f
Cw19 nsb vss 1f
Cw20 ps0 vss 1f
Cw21 ps1 vss 2f
Cw22 ps2 vss 3f
Cw23 ps3 vss 5f
Cw24 ns0 vss 1f
Cw25 ns1 vss 2f
Cw26 ns2 vss 3f
Cw27 ns3 vss 5f
Cw28 xa0 vss 1f
Cw29 xa1 vss 1f
Cw30 xa2 vss 1f
Cw31 xa3 vss 1f
.ends cp_prop
