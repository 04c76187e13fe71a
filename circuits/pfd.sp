* pfd: tri-state phase-frequency detector, two D=1 reset flip-flops, RC-delayed AND reset, pre hold.
* Ports: ref fb pre up upb dn dnb vdd vss   (order is the interface)
* Figures at tt (run named in docs/datasheet.md): reset pulse TBD ps, linearity TBD ps, power TBD uW at 50 MHz.
*
* Each half is a static D=1 master-slave flip-flop (own gates, no kit cells: the kit dfrtp's
* reset-to-Q alone is ~150 ps at tt, too slow for a 150...300 ps window at every corner).
*   master m:  set while clk = 0 and rst = 0, cleared by rst, kept by a weak latch
*   slave  sb: pulled low by clk AND m (rising clk edge sets), pulled high by rst, kept weakly
*   output q = NOR(sb, rst): rst clears q in one gate
* Reset: rst = NAND(nabr, preb), nabr = NAND(qu, qd) through an xhigh-poly RC. The poly's
* negative temperature coefficient shortens the RC where the gates are slow (hot) and
* lengthens it where they are fast (cold), so the pulse stays in 150...300 ps over corners.
.subckt pfd ref fb pre up upb dn dnb vdd vss
* ---------------- ref half (up) ----------------
XMu1 mu1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15      ; master pull-up, clk = 0; 2-stack beats the keeper
XMu2 mu rstm mu1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15       ; ... and rst = 0
XMu3 mu rstm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       ; master clear by rst
XMu4 mub mu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       ; keeper: sense inverter, min size
XMu5 mub mu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMu6 mu mub vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1          ; keeper feedback, long L: weak, always overridden
XMu7 mu mub vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
XMu8 sbu ref su1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15         ; slave set stack: clk rising ...
XMu9 su1 mu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15          ; ... while armed (m = 1)
XMu10 sbu rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15    ; slave clear by rst (via rstb)
XMu11 sbu sku vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1   ; keeper feedback, weak; sensed on sb so q stays light
XMu12 sbu qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
XMu13 qu sbu vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15      ; q = NOR(sb, rst)
XMu14 qu rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15      ; rst -> q low in one stage
XMu15 qu sbu qu1 vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15       ; series pull-up, 2x for the stack
XMu16 qu1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15
* ---------------- fb half (dn): copy of the ref half ----------------
XMd1 md1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMd2 md rstm md1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMd3 md rstm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMd4 mdb md vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMd5 mdb md vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMd6 md mdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
XMd7 md mdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
XMd8 sbd fb sd1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMd9 sd1 md vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMd10 sbd rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMd11 sbd qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
XMd12 sbd qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
XMd13 qd sbd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMd14 qd rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMd15 qd sbd qd1 vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15
XMd16 qd1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15
* ---------------- reset: NAND(qu,qd) -> RC -> NAND(., preb) = rst ----------------
XMr1 nab qu nr1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15       ; AND of the two states, stack 2x
XMr2 nr1 qd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMr3 nab qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMr4 nab qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XRd nab nabr vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.5        ; delay R, tc1 ~ -2.5e-3/K: compensates gate delay
*XMc nabr nabr nabr vss sky130_fd_pr__nfet_01v8 w=CDW l=1        ; placeholder
XMr5 rst nabr nr2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15        ; rst = NAND(nabr, preb)
XMr6 nr2 preb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMr7 rst nabr vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15        ; rst rising is the critical edge: wide pmos
XMr8 rst preb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15        ; pre = 1 (preb = 0) holds rst high
XMr9 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15     ; rstb for the slave clear pmos
XMr10 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15
XMr13 rstm rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   ; rstm: master clear, off the critical path
XMr14 rstm rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMr11 preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    ; static input, min size
XMr12 preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* ---------------- outputs: up = q via two inverters, upb = q via pass gate + inverter ----------------
XMou1 qub qu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ; first inverter, light load on q
XMou2 qub qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMou3 qut vdd qu vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ; always-on pass gate: delay of the first inverter
XMou4 qut vss qu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMou5 up qub vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15         ; driver into 20 fF + pump switch gates
XMou6 up qub vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMou7 upb qut vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15        ; same driver for the complement
XMou8 upb qut vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMod1 qdb qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ; dn side: copy of the up side
XMod2 qdb qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMod3 qdt vdd qd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMod4 qdt vss qd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMod5 dn qdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMod6 dn qdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMod7 dnb qdt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMod8 dnb qdt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
* ---------------- wire loads until drawn (estimates) ----------------
Cw1 mu vss 1f      ; master node, local
Cw2 mub vss 0.5f
Cw3 sbu vss 1f
Cw4 qu vss 2f      ; q to reset NAND and output stage
Cw5 md vss 1f
Cw6 mdb vss 0.5f
Cw7 sbd vss 1f
Cw8 qd vss 2f
Cw9 nab vss 1f     ; NAND to resistor head
Cw10 nabr vss 1f   ; resistor tail to rst NAND
Cw11 rst vss 4f    ; rst runs to both halves
Cw12 rstb vss 2f   ; rstb runs to both halves
Cw13 qub vss 1f
Cw14 qut vss 1f
Cw15 qdb vss 1f
Cw16 qdt vss 1f
Cw17 preb vss 0.5f
Cw18 rstm vss 2f    ; rstm runs to both masters
Cw19 sku vss 0.5f
Cw20 skd vss 0.5f
.ends pfd
