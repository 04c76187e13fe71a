* Integral charge pump

.subckt cp_int up upb dn dnb ibias pre vmid c0 c1 c2 c3 vint vhi vlo vdd vss

*** code and pre logic (static)
* A leg's source switch follows pre alone: an unselected leg is off at its gate.
XIpre_p  preb pre  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   ; small inverter: static control
XIpre_n  preb pre  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIc0_p   c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26     ; code complements, min size
XIc0_n   c0b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIc1_p   c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIc1_n   c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIc2_p   c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIc2_n   c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIc3_p   c3b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIc3_n   c3b c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*** Bias: ibias (10 uA) into own diode = 2 NMOS units; NMOS unit W/L = 4/4 (5 uA, Vov ~0.15 V:
*** saturated at vint = 0.4 V less switch drops; L = 4 for output resistance: I_dn varies ~4 %
*** over 0.4..1.3 V). Every mirror device has the same source switch as the legs (W 1 per unit).
XMNB   ibias ibias sb0 vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; diode, 2 units = 10 uA
XSNB   sb0 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; always-on copy of leg switch
* PMOS reference: one NMOS pair of units (10 uA) into a PMOS diode of 2 units. PMOS unit W/L = 8/2:
* long-L pfet has |Vth| ~ 1 V, so Vsg ~ 1.15 V at 5 uA; L = 2 keeps I_up within ~1.5 % over the window.
XMNP   vbp ibias snp vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; 10 uA into the PMOS diode
XSNP   snp vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB   vbp vbp spb vdd sky130_fd_pr__pfet_01v8 w=7.86 l=2 m=2 ad=2.28 as=2.28 pd=16.3 ps=16.3      ; PMOS diode, 2 units less 1.75 %: matched at vmid, the balance loop trims the rest
XSPB   spb vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; always-on copy of PMOS leg switch
* gate-line filters to each mirror's own source rail (DR-7); the legs' gates add ~2 pF more
XCbn   ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10              ; 0.2 pF: vbn against switch kicks
XCbp   vdd vbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10                ; 0.2 pF, returned to vdd

*** NMOS sink legs (drains joined at nn)
* Unit 5 uA, W/L = 4/4 as the diode; one always-on unit plus binary legs 1/2/4/8. An unselected
* leg's gate is held at vss: with its gate on the line, its channel stayed on behind the open
* source switch and put up to 0.37 pF of code-dependent capacitance on nn, which shares charge
* with vint at every pulse. Source switches (W = 1 a unit, 2.5 mV at 5 uA, matched by XSNB)
* open on pre alone.
XMN0   nn ibias sn0 vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; always-on unit (the "+1")
XSN0   sn0 preb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; off while pre
XMN1   nn gn1 sn1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; c0: 1 unit
XSN1   sn1 preb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN1   gn1 c0 ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; gate to the line: ~0.7 kohm, its noise under the leg's own
XHN1   gn1 c0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42       ; unselected: gate at vss
XMN2   nn gn2 sn2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; c1: 2 units
XSN2   sn2 preb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN2   gn2 c1 ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHN2   gn2 c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN3   nn gn3 sn3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; c2: 4 units
XSN3   sn3 preb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN3   gn3 c2 ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHN3   gn3 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4   nn gn4 sn4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; c3: 8 units
XSN4   sn4 preb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN4   gn4 c3 ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHN4   gn4 c3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*** PMOS source legs (drains joined at np)
* Unit W/L = 8/2 as the PMOS diode, source switch W = 2 a unit; an unselected leg's gate is held
* at vdd. An NMOS passes vbp (0.5...0.8 V), where a PMOS pass would sit near its threshold.
XMP0   np vbp sp0 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58          ; always-on unit
XSP0   sp0 pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; off while pre
XMP1   np gp1 sp1 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58          ; c0
XSP1   sp1 pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGP1   gp1 c0 vbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; gate to the line
XHP1   gp1 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42         ; unselected: gate at vdd
XMP2   np gp2 sp2 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58          ; c1
XSP2   sp2 pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGP2   gp2 c1 vbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP2   gp2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP3   np gp3 sp3 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58          ; c2
XSP3   sp3 pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGP3   gp3 c2 vbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP3   gp3 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP4   np gp4 sp4 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58          ; c3
XSP4   sp4 pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGP4   gp4 c3 vbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP4   gp4 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*** Steering transmission gates, one size on both halves: equal loads on up, upb, dn and dnb,
*** and equal switching on both halves
XTPi_n np up   vint vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; up=1: source current into vint
XTPi_p np upb  vint vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58         ; PMOS carries vint > ~1 V
XTPd_n np upb  vdum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; up=0: into the dummy
XTPd_p np up   vdum vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNi_n nn dn   vint vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; dn=1: sink current from vint
XTNi_p nn dnb  vint vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNd_n nn dnb  vdum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; dn=0: from the dummy
XTNd_p nn dn   vdum vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

*** Balance loop. Between pulses both halves run into vdum, which integrates their difference on
*** XCd. Two symmetric OTAs (N and P input pairs, one for each end of the vint window) compare
*** vint with vdum and feed their output current into np and nn alike, raising the up current and
*** lowering the dn current. The loop holds vdum at vint, so the steered nodes do not move when they
*** switch, and it makes the up current equal to the dn current at vint, in the pulses too, because
*** the correction flows with the pump currents. Both steered nodes carry the same output devices.
XFNt  fnt ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; N-OTA tail 20 uA: gm keeps vdum within a few mV of vint
XFN1  fna vint fnt vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58            ; input pair, weak inversion: gm
XFN2  fnb vdum fnt vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XFN3  fna fna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              ; low-Vt PMOS diodes: the pair stays saturated at vint 1.3 V, cold
XFN4  fnb fnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFN5  np  fna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58          ; vint side, x2 into np
XFN5b nn  fna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58          ; ... and x2 into nn
XFN6  fnc fnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58          ; vdum side, x4: turned round
XFN7  fnc fnc vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; long L: np swings 0.4...1.35 V
XFN8  np  fnc vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; ... out of np
XFN8b nn  fnc vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; ... and out of nn
XFPt  fpt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58          ; P-OTA tail, 4 PMOS units
XFP1  fpa vint fpt vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58            ; input pair
XFP2  fpb vdum fpt vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XFP3  fpa fpa vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; NMOS diodes, long L as the mirrors
XFP4  fpb fpb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFP5  np  fpa vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; vint side, x2: out of np
XFP5b nn  fpa vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; ... and out of nn
XFP6  fpc fpb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; vdum side, x4: turned round
XFP7  fpc fpc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58              ; standard Vt: Vsg near vdd - np at the low end
XFP8  np  fpc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58              ; ... into np
XFP8b nn  fpc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58              ; ... and into nn
XCd   vdum vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44                ; 4 pF: the loop's integrator, crossover well below the OTAs' mirror poles
XTD_n vdum pre  vint vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; pre: vdum starts at vint
XTD_p vdum preb vint vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

*** Integrating capacitor C_I = 10 pF: six MIM plates of (28.72+0.15)^2 um^2 x 2 fF/um^2 = 1.667 pF
XCI1   vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XCI2   vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XCI3   vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XCI4   vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XCI5   vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XCI6   vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72

*** Preset: pre = 1 ties vint to vmid; a TG at mid-rail is weak at 1.71 V: from a rail to vmid +-5 mV
*** in 0.07..0.23 us (ff..ss), well inside band search (pre held throughout)
XTM_n  vint pre  vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTM_p  vint preb vmid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

*** Window flags
* Ladder of 15 equal xhigh_po units of 0.69 x 12 um (~38 kohm each, 3 uA) in three runs of 4, 7
* and 4 units, one kit instance a run: taps at 11/15 vdd (1.254 V at 1.71 V) and 4/15 vdd
* (0.456 V). A kit poly resistor evaluates its voltage coefficients at every Newton iteration:
* as fifteen instances the ladder took a quarter of the pump bench's CPU (scratch runs, tt).
XR1  vdd vrh  vss sky130_fd_pr__res_xhigh_po w=0.69 l=48     ; 4 units
XR2  vrh vrl  vss sky130_fd_pr__res_xhigh_po w=0.69 l=84     ; 7 units
XR3  vrl vss  vss sky130_fd_pr__res_xhigh_po w=0.69 l=48     ; 4 units
* vhi: N-input two-stage comparator (input CM ~1.3 V), 1.25 uA per stage
XHt   ht  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; 1/4 unit: 1.25 uA tail
XH1   ha  vint  ht  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; vint on the diode side (non-inv.)
XH2   ho  vrh   ht  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH3   ha  ha    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH4   ho  ha    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH5   hs  ho    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; PMOS CS: 2x XH3's W at 2x its current, equal density: no systematic offset
XH6   hs  ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; 1.25 uA load
XH7   vhi hs    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26      ; output inverter to CMOS level
XH8   vhi hs    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vlo: P-input two-stage comparator (input CM ~0.45 V)
XLt   lt  vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; 1/4 PMOS unit: 1.25 uA tail
XL1   la  vrl   lt  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            ; reference on the diode side
XL2   lo  vint  lt  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3   la  la    vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL4   lo  la    vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL5   ls  lo    vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; NMOS CS, 2x XL3 at 2x current
XL6   ls  vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; 1.25 uA load
XL7   vlo ls    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL8   vlo ls    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*** Wire loads until drawn (estimates)
Cw1  np   vss 15f   ; PMOS leg drains + 4 TG terminals, 16-unit bank span
Cw2  nn   vss 15f   ; NMOS leg drains + 4 TG terminals
Cw3  vdum vss 10f   ; dummy net across both TG pairs and the follower
Cw4  vint vss 20f   ; long net to the MIM array, comparators, preset TG
Cw5  ibias vss 10f  ; vbn gate line across 16+ NMOS units
Cw6  vbp  vss 10f   ; vbp gate line across 16+ PMOS units
Cw7  sn0 vss 1f
Cw8  sn1 vss 1f
Cw9  sn2 vss 1f
Cw10 sn3 vss 2f
Cw11 sn4 vss 3f
Cw12 sp0 vss 1f
Cw13 sp1 vss 1f
Cw14 sp2 vss 1f
Cw15 sp3 vss 2f
Cw16 sp4 vss 3f
Cw17 sb0 vss 1f
Cw18 snp vss 1f
Cw19 spb vss 1f
Cw20 fnt vss 1f
Cw21 fna vss 1f
Cw22 fpt vss 1f
Cw23 fpa vss 1f
Cw51 fnb vss 1f
Cw52 fnc vss 1f
Cw53 fpb vss 1f
Cw54 fpc vss 1f
Cw24 vrh vss 3f
Cw25 vrl vss 3f
Cw26 ht  vss 1f
Cw27 ha  vss 1f
Cw28 ho  vss 1f
Cw29 hs  vss 1f
Cw30 lt  vss 1f
Cw31 la  vss 1f
Cw32 lo  vss 1f
Cw33 ls  vss 1f
Cw34 preb vss 6f    ; runs to every NMOS source switch and the preset TG
Cw43 c0b vss 1f
Cw44 c1b vss 1f
Cw45 c2b vss 1f
Cw46 c3b vss 1f
Cw55 gn1 vss 1f     ; leg gates, local
Cw56 gn2 vss 1f
Cw57 gn3 vss 1f
Cw58 gn4 vss 2f
Cw59 gp1 vss 1f
Cw60 gp2 vss 1f
Cw61 gp3 vss 1f
Cw62 gp4 vss 2f
.ends cp_int
