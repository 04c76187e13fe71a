* duty_det: duty-cycle detector: matched two-pole RC on ck and on a vdd/2 divider, then a comparator.
* Ports: ck ibias_dd dd vdd vss   (order is the interface; dd = 1 when the duty of ck is above 50%;
*        ibias_dd: 10 uA sourced by BIAS into the block, sunk in XMB)
* Figures at tt (first-cut block bench, a scratch deck not kept in the repository): offset -0.025 mV (0.0014% duty); dd settled 145 ns
* after a 6.4% duty step (185 ns at ss); 136 uW from vdd.
*
* Filter: every resistor is the same unit, xhigh poly 160 k (w 0.69, l 50.8), r0 toward the input,
* r1 toward the comparator, so both paths are the same four units and two MIM caps in layout.
*   ck path : 2 units in parallel from ck  -> fa1 (80 k, 0.25 pF) -> 2 units in series -> inp (320 k, 62 fF)
*   ref path: 1 unit from vdd, 1 from vss  -> fb1 (80 k Thevenin at vdd/2, 0.25 pF) -> 2 in series -> inm
* Each section R*C = 20 ns; with the 4:1 impedance step the ladder's poles land at about 33 ns
* (dominant, the 30 ns of the plan) and 12 ns. Kit R and C both run high at ss (RC +30%), so the
* dominant pole is 43 ns there and a 6% duty step still settles to < 0.05% duty within 240 ns.
* The ck path loads ck with 80 k; the vdd/2 divider draws 1.8 V / 320 k = 5.6 uA.
* During ck high the two ck units see ck-to-fa1 exactly as the top divider unit sees vdd-to-fb1,
* during ck low as the bottom unit does: the poly voltage coefficient cancels at 50% duty.
.subckt duty_det ck ibias_dd dd vdd vss
* --- ck path
XRa1 ck  fa1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8   ; unit 160 k: 2 in parallel = 80 k >= 50 k load on ck
XRa2 ck  fa1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8   ; unit 160 k, twin of XRa1
XCa1 fa1 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03     ; 0.25 pF: 80 k x 0.25 pF = 20 ns
XRa3 fa1 fam vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8   ; unit 160 k, second section in series ...
XRa4 fam inp vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8   ; ... 320 k: 4x the first, light load on fa1
XCa2 inp vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0         ; 53 fF + gate, wire, poly = 62 fF: 320 k x 62 fF = 20 ns
* --- vdd/2 reference path, identical units
XRb1 vdd fb1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8   ; unit 160 k, top of the vdd/2 divider
XRb2 vss fb1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8   ; unit 160 k, bottom: Thevenin 80 k at vdd/2
XCb1 fb1 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03     ; twin of XCa1
XRb3 fb1 fbm vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8   ; twin of XRa3
XRb4 fbm inm vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8   ; twin of XRa4
XCb2 inm vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0         ; twin of XCa2
* --- bias: own diode for the 10 uA from BIAS; every tail and sink mirrors it
XMB  ibias_dd ibias_dd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1   ; mirror reference, W/L 4: vdsat ~0.13 V for tail headroom
XMT1 tail1 ibias_dd vss vss sky130_fd_pr__nfet_01v8 w=8 l=1      ; preamp tail 20 uA, 10 uA a side
XMT2 tail2 ibias_dd vss vss sky130_fd_pr__nfet_01v8 w=8 l=1      ; second-stage tail 20 uA
XM10 o2 ibias_dd vss vss sky130_fd_pr__nfet_01v8 w=8 l=1         ; third-stage sink 20 uA, same density as the tails
* --- preamp: nmos pair (input common mode vdd/2) into matched poly loads. Both drains swing alike,
*     so the pair's gate-drain charge loads inp and inm equally (no one-sided kick into the filter).
XM1  p1 inp tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5     ; ck side; W/L 8: low vgs at 0.855 V CM, small cgd on inp
XM2  p2 inm tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5     ; vdd/2 side, twin of XM1
XRL1 vdd p1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8    ; 2 filter units in parallel = 80 k: gain ~15,
XRL2 vdd p1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8    ; 0.8 V drop puts p1/p2 near vdd/2 for the next pair
XRL3 vdd p2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8    ; twin of XRL1
XRL4 vdd p2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8    ; twin of XRL2
* --- second stage: nmos pair into a pmos mirror (p1 falls when inp rises)
XM5  o1d p2 tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5    ; offset divided by the preamp gain; small cgd: Miller on p1/p2
XM6  o1  p1 tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5    ; twin of XM5
XM7  o1d o1d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5     ; mirror diode, W/L 16: vsg low enough to keep XM6 saturated at sf
XM8  o1  o1d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5     ; mirror output: o1 rises when inp > inm
* --- third stage and output
XM9  o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5      ; 2x XM8 at 2x current: same vsg, no systematic offset; L 0.5: light load on o1
XM11 dd o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      ; output inverter: dd high when o2 low (inp > inm)
XM12 dd o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15      ; 2:1 for a mid-rail trip point
* --- wire loads until drawn (estimates)
Cw1 fa1 vss 5f   ; two 51 um resistor ends + cap plate
Cw2 fb1 vss 5f   ; same as Cw1
Cw3 fam vss 2f   ; series joint of the second section
Cw4 fbm vss 2f   ; same as Cw3
Cw5 inp vss 3f   ; resistor to gate of XM1
Cw6 inm vss 3f   ; same as Cw5
Cw7 tail1 vss 2f ; preamp pair sources
Cw8 p1 vss 3f    ; preamp output, load resistor ends
Cw9 p2 vss 3f    ; same as Cw8
Cw10 tail2 vss 2f ; second pair sources
Cw11 o1d vss 2f  ; mirror gates
Cw12 o1 vss 2f   ; second-stage output
Cw13 o2 vss 2f   ; third-stage output
.ends duty_det
