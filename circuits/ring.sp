* Current-starved ring oscillator
.subckt ring vint vprop ibias en b0 b1 b2 b3 b4 ck_ring vdd vss

* ---- enable: en=0 cuts every reference path, pulls vn low, vp and g high, and holds x3 low ----
XMen1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ; logic inverter, minimum
XMen2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15      ; 2x for the weak PMOS
Cwenb enb vss 3f          ; wire load (estimate), runs to 5 switches

* ---- ibias 10 uA: own diode, RC-filtered gate (cap to vss = this mirror's source rail, DR-7) ----
XMb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1           ; L=1: matching and flicker of the reference
XRb ibias nbf vss sky130_fd_pr__res_xhigh_po w=0.35 l=10           ; ~75 kohm
XCb nbf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20                   ; ~0.85 pF: pole ~2.5 MHz, keeps bias noise out of the ring
Cwib ibias vss 3f         ; wire load (estimate)
Cwnbf nbf vss 2f          ; wire load (estimate)

* ---- level-shifted PMOS diode (pd, g): the V-to-I drains sit at ~1.3..1.5 V, so vint up to 1.3 V at vdd 1.71 keeps headroom ----
XMd1 pd g vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5              ; input of the 1:1 PMOS mirror, ~150 uA at Vsg ~1.3 V
XMd2 vn g vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5              ; output into the control diode vn; L=0.5 for CLM and flicker
XMfol vdd pd g vss sky130_fd_pr__nfet_01v8 w=2 l=0.5               ; follower: g = pd - Vgs, lifts pd one Vgs above a plain diode
XMfs g nbf sfs vss sky130_fd_pr__nfet_01v8 w=2 l=1                 ; follower load 10 uA from ibias
XMfse sfs en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15            ; enable switch
XMgoff g en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15          ; en=0: mirror off
XCpd pd vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8                     ; ~140 fF to vdd (source rail): dominant pole of the diode loop, ~300 MHz
XMkp pd nbf skp vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=5            ; 5 x ibias = 50 uA supply-independent fixed part, keeps the diode alive at vint=0.4
XMkpe skp en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=5        ; enable switch
Cwpd pd vss 4f            ; wire load (estimate), three drains and a MIM
Cwg g vss 4f              ; wire load (estimate)
Cwsfs sfs vss 1f          ; wire load (estimate)
Cwskp skp vss 1f          ; wire load (estimate)

* ---- V-to-I: source-degenerated LVT NMOS, slope ~1/R; LVT only here, so vint conducts from ~0.45 V (window edge 0.40 V) ----
XMvi pd vint si vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5         ; wide: low Vov, degeneration sets the gain; K_I
XRvi si ri vss sky130_fd_pr__res_high_po w=0.35 l=9.56          ; 10.5 kohm, linear high-po (the xhigh model has a false high-voltage state): fine span ~26% over 0.4..1.3 V
XMei ri en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15              ; enable switch, ~0.3 kohm in series
XMvp pd vprop sp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5        ; same device: K_P
XRvp sp rp vss sky130_fd_pr__res_high_po w=0.35 l=4.38          ; 5.3 kohm, linear high-po: K_P ~2x K_I
XMep rp en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15              ; enable switch
Cwsi si vss 2f            ; wire load (estimate)
Cwri ri vss 1f            ; wire load (estimate)
Cwsp sp vss 2f            ; wire load (estimate)
Cwrp rp vss 1f            ; wire load (estimate)

* ---- vdd-tracking fixed part: kit resistor from vdd straight into the control diode, no filter anywhere on its path (DR-7) ----
XMef vddf enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15           ; enable switch, ~0.1 kohm
XRf vddf vn vss sky130_fd_pr__res_xhigh_po w=0.35 l=8              ; ~60 kohm, ~12 uA, +17 uA/V: small, this ring already rises with vdd
Cwvddf vddf vss 2f        ; wire load (estimate)

* ---- control diodes: vn for the NMOS starving devices, vp (copied through XMnc) for the PMOS ones ----
XMnd vn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3               ; ~150 uA, Vov ~0.45 V: light starving, L = 2x min: flicker
XMnoff vn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15        ; en=0: NMOS starving off
XMnc vp vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3               ; copies I_c into the PMOS diode
XMpd vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3               ; PMOS diode, L = 2x min like the starving PMOS
XMpoff vp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15         ; en=0: PMOS starving off
Cwvn vn vss 6f            ; wire load (estimate), long net to three stages
Cwvp vp vss 6f            ; wire load (estimate), long net to three stages

* ---- stage 1: x3 -> x1 ----
XMps1 pa1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=0.3            ; starving PMOS, x4.25 of XMpd: puts the band range inside 0.5...1.0 GHz at all 20 points; L = 2x min: flicker
XMpi1 x1 x3 pa1 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15            ; switch: wide so the starving device sets the current
XMni1 x1 x3 na1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15             ; switch: wide so the starving device sets the current
XMns1 na1 vn vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.3            ; starving NMOS, x4.25 of XMnd (as the PMOS); L = 2x min: flicker
Cwpa1 pa1 vss 3f          ; wire load (estimate)
Cwna1 na1 vss 3f          ; wire load (estimate)
Cwx1 x1 vss 3f            ; wire load (estimate)
XC10 x1 c10 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=1             ; band unit ~7.8 fF: first step ~8% against ~90 fF at B=0
XC11 x1 c11 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2             ; 2 units
XC12 x1 c12 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4             ; 4 units
XC13 x1 c13 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8             ; 8 units
XC14 x1 c14 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=16            ; 16 units
XS10 c10 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1      ; switch per unit: R_on*C_u ~20 ps, small off drain
XS11 c11 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2      ; scaled with the unit count
XS12 c12 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4
XS13 c13 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8
XS14 c14 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16
Cwc10 c10 vss 0.3f        ; wire load (estimate)
Cwc11 c11 vss 0.6f        ; wire load (estimate)
Cwc12 c12 vss 1.2f        ; wire load (estimate)
Cwc13 c13 vss 2.4f        ; wire load (estimate)
Cwc14 c14 vss 4.8f        ; wire load (estimate)
XMo1n1 d1 x1 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15          ; dummy of the output inverter: equal load on the three nodes
XMo1p1 d1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15            ; dummy
Cwd1 d1 vss 2f            ; wire load (estimate)

* ---- stage 2: x1 -> x2 ----
XMps2 pa2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=0.3            ; as stage 1
XMpi2 x2 x1 pa2 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15
XMni2 x2 x1 na2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
XMns2 na2 vn vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.3
Cwpa2 pa2 vss 3f          ; wire load (estimate)
Cwna2 na2 vss 3f          ; wire load (estimate)
Cwx2 x2 vss 3f            ; wire load (estimate)
XC20 x2 c20 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=1             ; as stage 1
XC21 x2 c21 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
XC22 x2 c22 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
XC23 x2 c23 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
XC24 x2 c24 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=16
XS20 c20 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XS21 c21 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
XS22 c22 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4
XS23 c23 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8
XS24 c24 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16
Cwc20 c20 vss 0.3f        ; wire load (estimate)
Cwc21 c21 vss 0.6f        ; wire load (estimate)
Cwc22 c22 vss 1.2f        ; wire load (estimate)
Cwc23 c23 vss 2.4f        ; wire load (estimate)
Cwc24 c24 vss 4.8f        ; wire load (estimate)
XMo1n2 d2 x2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15          ; dummy load
XMo1p2 d2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15            ; dummy load
Cwd2 d2 vss 2f            ; wire load (estimate)

* ---- stage 3: x2 -> x3 (tap) ----
XMps3 pa3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=0.3            ; as stage 1
XMpi3 x3 x2 pa3 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15
XMni3 x3 x2 na3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
XMns3 na3 vn vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.3
Cwpa3 pa3 vss 3f          ; wire load (estimate)
Cwna3 na3 vss 3f          ; wire load (estimate)
Cwx3 x3 vss 3f            ; wire load (estimate)
XC30 x3 c30 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=1             ; as stage 1
XC31 x3 c31 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
XC32 x3 c32 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
XC33 x3 c33 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
XC34 x3 c34 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=16
XS30 c30 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XS31 c31 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
XS32 c32 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4
XS33 c33 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8
XS34 c34 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16
Cwc30 c30 vss 0.3f        ; wire load (estimate)
Cwc31 c31 vss 0.6f        ; wire load (estimate)
Cwc32 c32 vss 1.2f        ; wire load (estimate)
Cwc33 c33 vss 2.4f        ; wire load (estimate)
Cwc34 c34 vss 4.8f        ; wire load (estimate)
XMstop x3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15        ; en=0: ring held with x3 low, starts cleanly on en

* ---- level-restoring output: two full CMOS inverters, x3 -> o1 -> ck_ring (~30 fF) ----
XMo1n3 o1 x3 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15          ; trip point set below mid-swing against the slow PMOS: duty ~50%
XMo1p3 o1 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15            ; with XMo1n3: 49.5% at tt
Cwo1 o1 vss 2f            ; wire load (estimate)
XMo2n ck_ring o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15        ; drives ~30 fF in ~40 ps
XMo2p ck_ring o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15        ; 2x the NMOS
.ends ring
