* Duty-cycle detector
.subckt duty_det ck ibias_dd dd vdd vss

* Every resistor is one of two high-poly units: A (w 2, l 30, about 5.2 k) and B (w 1, l 30,
* about 10 k). Keep the filter at tens of k: the input pair's gate current at 125 C, across a
* few hundred k, pulled inp and inm apart by millivolts.

* ck path, first section: 4 A units in series, 21 k
XRa1 ck  fa1 vss sky130_fd_pr__res_high_po w=2 l=30       ; unit A
XRa2 fa1 fa2 vss sky130_fd_pr__res_high_po w=2 l=30       ; unit A
XRa3 fa2 fa3 vss sky130_fd_pr__res_high_po w=2 l=30       ; unit A
XRa4 fa3 fa4 vss sky130_fd_pr__res_high_po w=2 l=30       ; unit A
XCa1 fa4 vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4       ; 0.75 pF: 21 k x 0.77 pF = 16 ns with the poly
* ck path, second section: 4 B units in series, 40 k
XRa5 fa4 fa5 vss sky130_fd_pr__res_high_po w=1 l=30       ; unit B
XRa6 fa5 fa6 vss sky130_fd_pr__res_high_po w=1 l=30       ; unit B
XRa7 fa6 fa7 vss sky130_fd_pr__res_high_po w=1 l=30       ; unit B
XRa8 fa7 inp vss sky130_fd_pr__res_high_po w=1 l=30       ; unit B
XCa2 inp vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13           ; 0.34 pF + 45 fF gate + poly = 0.4 pF: 16 ns

* vdd/2 divider: 8 + 8 A units, common centroid (layout order t1 b1 b2 t2 t3 b3 b4 t4 | t5 b5 b6 t6 t7 b7 b8 t8)
XRt1 vdd dt1 vss sky130_fd_pr__res_high_po w=2 l=30       ; top string, 8 x 5.2 k
XRt2 dt1 dt2 vss sky130_fd_pr__res_high_po w=2 l=30
XRt3 dt2 dt3 vss sky130_fd_pr__res_high_po w=2 l=30
XRt4 dt3 dt4 vss sky130_fd_pr__res_high_po w=2 l=30
XRt5 dt4 dt5 vss sky130_fd_pr__res_high_po w=2 l=30
XRt6 dt5 dt6 vss sky130_fd_pr__res_high_po w=2 l=30
XRt7 dt6 dt7 vss sky130_fd_pr__res_high_po w=2 l=30
XRt8 dt7 fb0 vss sky130_fd_pr__res_high_po w=2 l=30
XRb1 fb0 db1 vss sky130_fd_pr__res_high_po w=2 l=30       ; bottom string, 8 x 5.2 k
XRb2 db1 db2 vss sky130_fd_pr__res_high_po w=2 l=30
XRb3 db2 db3 vss sky130_fd_pr__res_high_po w=2 l=30
XRb4 db3 db4 vss sky130_fd_pr__res_high_po w=2 l=30
XRb5 db4 db5 vss sky130_fd_pr__res_high_po w=2 l=30
XRb6 db5 db6 vss sky130_fd_pr__res_high_po w=2 l=30
XRb7 db6 db7 vss sky130_fd_pr__res_high_po w=2 l=30
XRb8 db7 vss vss sky130_fd_pr__res_high_po w=2 l=30

* reference path: the divider's Thevenin 21 k stands for the first section's resistor
XCb1 fb0 vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4        ; twin of XCa1
XRb9  fb0 fb5 vss sky130_fd_pr__res_high_po w=1 l=30      ; twin of XRa5
XRb10 fb5 fb6 vss sky130_fd_pr__res_high_po w=1 l=30
XRb11 fb6 fb7 vss sky130_fd_pr__res_high_po w=1 l=30
XRb12 fb7 inm vss sky130_fd_pr__res_high_po w=1 l=30
XCb2 inm vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13        ; twin of XCa2

* bias: own diode for the 10 uA from BIAS
XMB  ibias_dd ibias_dd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; vdsat ~0.13 V for tail headroom
XMT1 tail1 ibias_dd vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58      ; preamp tail 20 uA
XMT2 tail2 ibias_dd vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58      ; second-stage tail 20 uA
XM10 o2 ibias_dd vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58         ; third-stage sink 20 uA

* preamp: both drains swing alike, so the gate-drain charge kicks inp and inm equally
XM1  p1 inp tail1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58       ; 8 um2, four times the first cut: offset 1.8 mV (1 sigma)
XM2  p2 inm tail1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58       ; twin of XM1
XRL1 vdd pl1 vss sky130_fd_pr__res_high_po w=1 l=30         ; 8 B units = 81 k: gain ~15, p1 near vdd/2
XRL2 pl1 pl2 vss sky130_fd_pr__res_high_po w=1 l=30
XRL3 pl2 pl3 vss sky130_fd_pr__res_high_po w=1 l=30
XRL4 pl3 pl4 vss sky130_fd_pr__res_high_po w=1 l=30
XRL5 pl4 pl5 vss sky130_fd_pr__res_high_po w=1 l=30
XRL6 pl5 pl6 vss sky130_fd_pr__res_high_po w=1 l=30
XRL7 pl6 pl7 vss sky130_fd_pr__res_high_po w=1 l=30
XRL8 pl7 p1 vss sky130_fd_pr__res_high_po w=1 l=30
XRM1 vdd pm1 vss sky130_fd_pr__res_high_po w=1 l=30         ; twin load of p2
XRM2 pm1 pm2 vss sky130_fd_pr__res_high_po w=1 l=30
XRM3 pm2 pm3 vss sky130_fd_pr__res_high_po w=1 l=30
XRM4 pm3 pm4 vss sky130_fd_pr__res_high_po w=1 l=30
XRM5 pm4 pm5 vss sky130_fd_pr__res_high_po w=1 l=30
XRM6 pm5 pm6 vss sky130_fd_pr__res_high_po w=1 l=30
XRM7 pm6 pm7 vss sky130_fd_pr__res_high_po w=1 l=30
XRM8 pm7 p2 vss sky130_fd_pr__res_high_po w=1 l=30

* second stage: nmos pair into a pmos mirror
XM5  o1d p2 tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; offset divided by the preamp gain
XM6  o1  p1 tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; twin of XM5
XM7  o1d o1d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58      ; W/L 16: keeps XM6 saturated at sf
XM8  o1  o1d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58      ; o1 rises when inp > inm

* third stage and output
XM9  o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58       ; 2x XM8 at 2x current: no systematic offset
XM11 dd o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; dd high when inp > inm
XM12 dd o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads (estimates)
Cw1 fa4 vss 5f    ; resistor ends and cap plate
Cw2 fb0 vss 5f    ; same as Cw1
Cw5 inp vss 3f    ; resistor to gate of XM1
Cw6 inm vss 3f    ; same as Cw5
Cw7 tail1 vss 2f
Cw8 p1 vss 3f
Cw9 p2 vss 3f
Cw10 tail2 vss 2f
Cw11 o1d vss 2f
Cw12 o1 vss 2f
Cw13 o2 vss 2f
.ends duty_det
