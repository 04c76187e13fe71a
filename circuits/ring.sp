* Current-fed ring oscillator
.subckt ring vint vprop ibias en b0 b1 b2 b3 b4 ck_ring vdd vss

* enable
XMen1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMen2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ibias reference, 10 uA
XMb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; L=1: matching of the copies below
XMboff ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; en=0: every copy off

* fixed leg reference: vq across n+ diffusion through a native follower, 41...55 uA over the
* corners. ibias, a constant-gm current, rises 2x from ss, -40 C to ff, 125 C.
XMq dq vq sq vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; native: Vgs ~0.2 V leaves sq ~0.65 V
XRq3 sq rq vss sky130_fd_pr__res_generic_nd w=0.5 l=60             ; ~14 kohm, its resistance rising with temperature: flat current
XMqe rq en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; enable
XMdq dq dq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; LVT: dq high enough for the native's drain
XMoq nq dq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnq nq nq vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfq fd nq vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         ; into the fixed leg's diode

* fixed leg diode, gate filtered below 20 kHz to vdd
XMfd fd fd vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; one feed unit: the leg is 4.25 of these
* kick booster: three more diode units and their current while the kick lasts, so that fd carries
* 22 pF to its final voltage at four times the slew and gm; the same current density, so the same
* voltage. Drain switches on ksd, which falls after ks: XMks has parted fg from fd before the
* booster stops, and fd then settles alone, with no current left in the booster
XMfd2 fd2 fd vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1.5 m=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMbs1 fd2 ksd fd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 4x XMks: its drop keeps XMfd2 within 0.15 mV of XMfd's density
XMfq2 fq2 nq vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; 3x XMfq
XMbs2 fd ksd fq2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRfix fd fg vss sky130_fd_pr__res_high_po w=0.35 l=480       ; ~480 kohm: with XCfix a 15 kHz pole, its own noise near 1 ps
XCfix fg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12         ; ~22 pF to vdd, the feed's source rail

* start-up kick: XRfix, XRnt and XRvf shorted while en is low and for 0.52...0.95 us after it
* rises; from band search's first count on, 1.16 us after en, the ring runs within 0.6% of its
* settled frequency (make startup)
XMkp kk en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; kk high while en=0
XMkn kk nq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42       ; ~1.2 uA from the flat reference discharges XCk
XCk kk vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20                  ; ~0.8 pF: kick 0.52...0.95 us
XMk1n kb kk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMk1p kb kk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMk2n ks kb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMk2p ks kb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMks fd ks fg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; NMOS: fd sits ~1.2 V below vdd, where a PMOS switch would not open
XMd1n ksb ks vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; ksd: ks two gates later
XMd1p ksb ks vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMd2n ksd ksb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMd2p ksd ksb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.26 ps=3.26

* cascode gate: one feed unit's Vsg plus 0.3 V below vdd
XMcr vcr ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; 10 uA
XMcd vcd vcd vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=1.5 ad=1.39 as=1.39 pd=10.18 ps=10.18   ; a feed unit's current density
XRc vcd vcr vss sky130_fd_pr__res_high_po w=0.35 l=30              ; ~30 kohm x 10 uA: XMf saturated at ss, -40 C in band 0 (20 kohm left it 9 mV from triode)
XRvf vcr vc vss sky130_fd_pr__res_high_po w=0.35 l=1000            ; ~1 Mohm: with XCvc a 90 kHz pole keeps ibias's noise off the cascodes
XMks3 vcr ks vc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; shorted during the kick, as XRfix
XCvc vc vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30                   ; ~1.8 pF to vdd
XMvcoff vc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; en=0: every feed off at its cascode

* fixed leg feed, ~255 uA
XMf fs fg vdd vdd sky130_fd_pr__pfet_01v8 w=25.5 l=1.5 m=4 ad=3.70 as=7.40 pd=25.79 ps=51.58     ; 1.275x for the extracted ring's range; 153 um2 at gm/I ~6 /V: flicker; drains shared in pairs
XMfc vrs vc fs vdd sky130_fd_pr__pfet_01v8 w=30.6 l=0.5 m=4 ad=4.44 as=4.44 pd=30.89 ps=30.89  ; 1.275x with XMf: its Vsg stays; drains shared in pairs: little junction on vrs

* V-to-I reference vq: vdd/2 divider, always on, filtered to vss far below the ripple
XRq1 vdd vq vss sky130_fd_pr__res_high_po w=0.35 l=400             ; ~400 kohm: 2 uA
XRq2 vq vss vss sky130_fd_pr__res_high_po w=0.35 l=400
XCq vq vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5                ; ~9 pF: its kT/C sets vq's share of the jitter, pole ~90 kHz
XCen vq en sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5                  ; ~25 fF from en: gives back the charge that the natives take from vq as the legs start (4...6 mV)

* tail reference from the filtered fixed leg: 40 uA, so that ntf follows within the kick
XMtr nt fg vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=1.5 ad=5.57 as=5.57 pd=39.0 ps=39.0
XMtd nt nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRnt nt ntf vss sky130_fd_pr__res_high_po w=0.35 l=500             ; ~500 kohm
XMks2 nt ks ntf vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; native: nt sits ~0.8 V above vss, where a plain NMOS barely opens at ss, -40 C
XCnt ntf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3              ; ~5.5 pF to vss, the tails' source rail: 60 kHz, keeps XMtd's flicker out of the legs

* integral leg: native pair, vint against vq; its Vgs cancels and it conducts down to vint 0.2 V cold
XMia di vint sia vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMib vdd vq sib vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRdi sia sib vss sky130_fd_pr__res_high_po w=0.7 l=11              ; ~5.5 kohm sets K_I: linear over +-0.45 V
XMtia sia ntf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 70 uA a side, L=2: area against their own flicker
XMtib sib ntf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdi di di vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 m=3 ad=2.03 as=4.06 pd=14.29 ps=28.58   ; LVT: di high enough for the native's drain
XMgi di en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; en=0: off
XMoi oi di vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.85 l=0.35 m=6 ad=2.59 as=5.18 pd=18.14 ps=36.28   ; x2.55 mirror: 1.275x for the extracted ring's range
XMci vrs vc oi vdd sky130_fd_pr__pfet_01v8 w=30.6 l=0.5 m=4 ad=4.44 as=4.44 pd=30.89 ps=30.89     ; cascode, 1.275x with XMoi

* proportional leg: LVT pair, vprop against vq
XMpa dp vprop spa vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMpb vdd vq spb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRdp spa spb vss sky130_fd_pr__res_high_po w=1 l=5.5               ; ~2.4 kohm sets K_P, about twice K_I
XMtpa spa ntf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 60 uA a side
XMtpb spb ntf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdp dp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; the integral mirror's length; small, so that dp's pole lies near 500 MHz
XMgp dp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; en=0: off
XMop op dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.75 l=0.35 m=2 ad=3.70 as=3.70 pd=26.08 ps=26.08   ; x2.55 mirror: 1.275x for the extracted ring's range
XMcp vrs vc op vdd sky130_fd_pr__pfet_01v8 w=30.6 l=0.5 m=3 ad=4.44 as=4.44 pd=30.89 ps=30.89     ; cascode, 1.275x with XMop

* ring supply node
XCvrs vrs vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5                   ; ~55 fF beside the drawing's ~125 fF of wire on vrs: the control pole stays above 165 MHz at ss

* stages: LVT inverters between vss and vrs
XMn1 x1 x3 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58     ; wide enough that vrs stays near 1.05 V at ss, -40 C: headroom for the cascoded feeds
XMp1 x1 x3 vrs vrs sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; 2x the NMOS at the LVT PMOS's least length: duty near 50%
XMn2 x2 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp2 x2 x1 vrs vrs sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn3 x3 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp3 x3 x2 vrs vrs sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMstop x3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; en=0: x3 held low, a clean start

* bands: binary MIM units on each node, NMOS switches at the bottom plates
XC10 x1 c10 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=1             ; unit ~8 fF: band 31 under 0.5 GHz at vlo with the low MIM corner; first step 8% at ss, -40 C
XC11 x1 c11 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=2
XC12 x1 c12 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=4
XC13 x1 c13 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=8
XC14 x1 c14 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=16
XS10 c10 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS11 c11 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS12 c12 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS13 c13 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS14 c14 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC20 x2 c20 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=1
XC21 x2 c21 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=2
XC22 x2 c22 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=4
XC23 x2 c23 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=8
XC24 x2 c24 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=16
XS20 c20 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS21 c21 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS22 c22 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS23 c23 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS24 c24 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC30 x3 c30 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=1
XC31 x3 c31 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=2
XC32 x3 c32 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=4
XC33 x3 c33 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=8
XC34 x3 c34 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=16
XS30 c30 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS31 c31 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS32 c32 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS33 c33 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS34 c34 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* level restorer on x3, equal dummies on x1 and x2: AC coupled into a self-biased inverter at vdd
XCr3 x3 r3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4                      ; ~80 fF, 10x the input: little swing lost
XRr3 o3 r3 vss sky130_fd_pr__res_high_po w=0.35 l=150             ; ~150 kohm: biases r3 at the trip point, 12 ns with XCr3
XMrn3 o3 r3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp3 o3 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMro3 r3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; en=0: input low, no crowbar current
XMon ck_ring o3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; drives ~30 fF
XMop2 ck_ring o3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCr1 x1 r1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4                      ; dummy
XRr1 o1 r1 vss sky130_fd_pr__res_high_po w=0.35 l=150
XMrn1 o1 r1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp1 o1 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMro1 r1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdn1 e1 o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp1 e1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCr2 x2 r2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4                      ; dummy
XRr2 o2 r2 vss sky130_fd_pr__res_high_po w=0.35 l=150
XMrn2 o2 r2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp2 o2 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMro2 r2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdn2 e2 o2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp2 e2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ring
