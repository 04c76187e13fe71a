* Phase-frequency detector
*
* Each half is a static D=1 master-slave flip-flop of own gates (the kit dfrtp's reset-to-Q
* alone is ~150 ps at tt: too slow for a 150...300 ps window at every corner).
*   master m:  set while clk = 0 and rstm = 0, cleared by rst, kept by a weak latch
*   slave  sb: pulled low by clk AND m (rising clk edge sets), pulled high by rstb, kept weakly
*   output q = NOR(sb, rst): rst clears q in one gate
* Reset: nab = NAND(qu, qd) drives an xhigh-poly resistor into nabr, whose load is the gate of
* the rst NAND (with preb). rst clears q and the master at once; rstb (slave) and rstm (master
* pull-up cut) follow. The master must open the slave stack while rst is still high, or q sets
* again (double pulse). The poly's tc1 ~ -2.5e-3/K shortens the RC where gates are slow (hot)
* and lengthens it where they are fast (cold).
* Outputs: q -> qs (one inverter, q stays light); up = qs via an always-on pass gate + driver,
* upb = qs via two inverters: equal delay, crossing skew < 8 ps at every corner.
.subckt pfd ref fb pre up upb dn dnb vdd vss
* ---------------- ref half (up) ----------------
XMu1 mu1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.43 pd=1.79 ps=3.58       ; master set, clk = 0: 2-stack beats the keeper
XMu2 mu rstm mu1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.22 pd=3.58 ps=1.79       ; ... and rstm = 0 (late copy of rst: light rst net)
XMu3 mu rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26       ; master clear by rst itself: opens the slave stack within the pulse
XMu4 mub mu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42       ; keeper sense inverter, min size
XMu5 mub mu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMu6 mu mub vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42          ; keeper feedback, long L: weak, always overridden
XMu7 mu mub vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMu8 sbu ref su1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.22 pd=3.58 ps=1.79         ; slave set stack: clk rising ...
XMu9 su1 mu vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.43 pd=1.79 ps=3.58          ; ... while armed (m = 1)
XMu10 sbu rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98    ; slave clear
XMu11 sku sbu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; keeper sense on sb: q stays light
XMu12 sku sbu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMu13 sbu sku vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42        ; keeper feedback, weak
XMu14 sbu sku vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMu15 qu sbu vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26      ; q = NOR(sb, rst)
XMu16 qu rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; rst -> q low in one stage (critical)
XMu17 qu sbu qu1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.43 pd=6.58 ps=3.29         ; series pull-up, wide: fast q rise into the AND
XMu18 qu1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.43 as=0.87 pd=3.29 ps=6.58
* ---------------- fb half (dn): copy of the ref half ----------------
XMd1 md1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.43 pd=1.79 ps=3.58
XMd2 md rstm md1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.22 pd=3.58 ps=1.79
XMd3 md rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMd4 mdb md vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd5 mdb md vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd6 md mdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd7 md mdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd8 sbd fb sd1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.22 pd=3.58 ps=1.79
XMd9 sd1 md vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.43 pd=1.79 ps=3.58
XMd10 sbd rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XMd11 skd sbd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd12 skd sbd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd13 sbd skd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd14 sbd skd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd15 qd sbd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMd16 qd rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd17 qd sbd qd1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.43 pd=6.58 ps=3.29
XMd18 qd1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.43 as=0.87 pd=3.29 ps=6.58
* ---------------- reset ----------------
XMr1 nab qu nr1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13        ; AND of the states; nab falling is critical: 0.6 ran 306 ps at ss once junctions were added
XMr2 nr1 qd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26
XMr3 nab qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42       ; rising = release only: small, light on q
XMr4 nab qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRd nab nabr vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.1        ; delay R ~8 kohm: centres the pulse with the wider NAND; negative tc, see header
XMr5 rst nabr nr2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.29        ; rst = NAND(nabr, preb) drives the q NORs direct:
XMr6 nr2 preb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.29 ps=2.58        ; its gate load is the C of the delay RC
XMr7 rst nabr vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.3 as=1.3 pd=9.58 ps=9.58      ; rst rising is the critical edge
XMr8 rst preb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; pre = 1 (preb = 0) holds the reset on
XMr9 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26     ; rstb: slave clear pmos gates
XMr10 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XMr13 rstm rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; rstm: cuts the master pull-up, off the critical path
XMr14 rstm rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMr15 preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; static input, min size
XMr16 preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---------------- outputs ----------------
XMou1 qus qu vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58       ; isolation inverter
XMou2 qus qu vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMou3 ust vdd qus vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58     ; always-on pass gate: delay of one inverter
XMou4 ust vss qus vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
XMou5 usi qus vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18      ; inverter in the upb path, sized to the pass gate delay
XMou6 usi qus vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58
XMou11 up ust vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58      ; driver into 20 fF + pump switch gates;
XMou12 up ust vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; n/p ratio sets up/upb crossing skew
XMou13 upb usi vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58     ; same driver for the complement
XMou14 upb usi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMod1 qds qd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58       ; dn side: copy of the up side
XMod2 qds qd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMod3 dst vdd qds vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
XMod4 dst vss qds vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
XMod5 dsi qds vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMod6 dsi qds vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58
XMod11 dn dst vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58
XMod12 dn dst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMod13 dnb dsi vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58
XMod14 dnb dsi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---------------- wire loads until drawn (estimates) ----------------
Cw1 mu vss 1f      ; master node, local
Cw2 mub vss 0.5f
Cw3 sbu vss 1f
Cw4 sku vss 0.5f
Cw5 qu vss 2f      ; q to the reset NAND and the output stage
Cw6 md vss 1f
Cw7 mdb vss 0.5f
Cw8 sbd vss 1f
Cw9 skd vss 0.5f
Cw10 qd vss 2f
Cw11 nab vss 1f    ; NAND to resistor head
Cw12 nabr vss 1f   ; resistor tail to the rst NAND
Cw14 rstb vss 2f   ; rstb runs to both slaves
Cw15 rst vss 3f    ; rst runs to both q NORs
Cw16 rstm vss 2f   ; rstm runs to both masters
Cw17 preb vss 0.5f
Cw18 qus vss 1f
Cw19 ust vss 1f
Cw20 usi vss 1f
Cw21 qds vss 1f
Cw22 dst vss 1f
Cw23 dsi vss 1f
Cw24 mu1 vss 0.5f  ; stack middles: shared diffusion, short
Cw25 md1 vss 0.5f
Cw26 su1 vss 0.5f
Cw27 sd1 vss 0.5f
Cw28 qu1 vss 0.5f
Cw29 qd1 vss 0.5f
Cw30 nr1 vss 0.5f
Cw31 nr2 vss 0.5f
.ends pfd
