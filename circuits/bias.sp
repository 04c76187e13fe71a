* Constant-gm bias and vmid buffer
.subckt bias en ibias_cpi ibias_cpp ibias_ring ibias_dd vmid vdd vss

* ---- enable: complement for the power-down switches -------------------------------
XI1P enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; plain inverter: no static current
XI1N enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; also sinks the start-up kick (source of XST*)

* ---- constant-gm core (beta multiplier, K = 4) ---------------------------------------
* no cascode in the core: a core that depends on vcp, which depends on the core, starved
* itself for ~0.5 us at start; Vsd(M3) = Vsg and Vsd(M4) = vdd - Vgs(M1) are nearly equal anyway
XM3  vpg vpg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58         ; unit PMOS 10 uA (diode), same as the output mirrors
XM4  vng vpg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58         ; unit PMOS feeding M1
XM1  vng vng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; NMOS unit, L = 1 um for matching to its copies
XM2  vpg vng ns  vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58         ; K = 4 x M1: sets dVgs across RS
XRS  ns  vss vss sky130_fd_pr__res_high_po w=1 l=20.9         ; ~7.2 kOhm: I = 10 uA at tt (dVgs(K=4) / RS)

* ---- start-up: kick while X is high; X is discharged by the core current, then no path --
XSPX x   en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; precharges X while en = 0
XST1 vpg x   enb vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; pulls the PMOS gate down: tens of uA; stronger overshoots, weaker starts late (swept)
XST2 vcp x   enb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42       ; opens the cascodes during the kick
XST3 vpgf x  vpg vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; shorts XRFP during the kick: the precharged filter cap would otherwise feed vpg and stall the core
XSTD x   vng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42        ; core running -> X to 0; Vds = 0 after, so no static current
XCX  x   vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12             ; ~0.3 pF: kick lasts ~100 ns, long enough to empty the filter caps

* ---- power-down switches (en = 0): every mirror gate to its source rail ------------------
XSP1 vpg  en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP2 vpgf en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP3 vcp  en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN4 bo   enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; buffer output NMOS held off
XSN1 vng  enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- PMOS cascode gate: vcp = vdd - Vsg(unit) - I*RC (mirror Vsd ~ 0.25 V) --------------
XMB  nb1 nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58          ; half unit at 5 uA: same Vsg as the mirrors
XRC  nb1 vcp vss sky130_fd_pr__res_xhigh_po w=1 l=28          ; ~60 kOhm x 5 uA: mirror Vsd headroom
XMNB vcp vng vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; 5 uA sink (half of M1), unfiltered: fast start
XCCP vcp vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16             ; ~0.5 pF to vdd (DR-7)

* ---- mirror-gate filters: caps to the mirror's source rail (DR-7) ----------------------
XRFP vpg vpgf vss sky130_fd_pr__res_xhigh_po w=1 l=20         ; ~40 kOhm
XCFP vpgf vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20            ; ~0.8 pF to vdd: pole ~3 MHz with the gates; larger misses the 1 us start at ss
XCFN vng vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8               ; ~0.13 pF to vss (NMOS mirror source rail); the ~0.8 pF of NMOS gates on vng (Cgs to vss) filters too; more slows the start

* ---- four 10 uA outputs: cascoded PMOS mirrors ---------------------------------------
XO1  o1 vpgf vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=2.32 as=4.64 pd=16.29 ps=32.58         ; unit, L = 1 um: matching, flicker
XO1C ibias_cpi  vcp o1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=2.32 pd=32.58 ps=16.29 ; cascode: output impedance
XO2  o2 vpgf vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=2.32 as=4.64 pd=16.29 ps=32.58
XO2C ibias_cpp  vcp o2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=2.32 pd=32.58 ps=16.29
XO3  o3 vpgf vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=2.32 as=4.64 pd=16.29 ps=32.58
XO3C ibias_ring vcp o3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=2.32 pd=32.58 ps=16.29
XO4  o4 vpgf vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=2.32 as=4.64 pd=16.29 ps=32.58
XO4C ibias_dd   vcp o4 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=2.32 pd=32.58 ps=16.29

* ---- vmid reference: matched divider, RC low-pass (cap to vss) -------------------------
XRD1 vdd vref vss sky130_fd_pr__res_xhigh_po w=0.69 l=127     ; ~400 kOhm, matched pair: vref = vdd/2
XRD2 vref vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=127     ; always on (2.2 uA): vref stays settled while en = 0
XCD  vref vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55            ; ~6 pF: pole ~130 kHz with 200 kOhm

* ---- vmid buffer: NMOS-input folded cascode + NMOS common-source output, Miller compensated.
* Every current that sets vmid comes from a vdd-referenced PMOS source (gates filtered to vdd) or a
* vss-referenced NMOS: vdd ripple does not reach vmid (a PMOS common-source output gave only -3 dB).
XBT  bt vng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           ; tail 10 uA (copy of M1)
XBI1 fa vmid bt vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58         ; input pair, weak inversion: low Vgs for headroom
XBI2 fb vref bt vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58         ; small gate: little start-up kick into the slow vref filter
XBP1 fa vpgf vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58         ; 10 uA fold source (unit mirror)
XBP2 fb vpgf vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBC1 na vcp fa vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58         ; fold cascodes, 5 uA each
XBC2 bo vcp fb vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBN1 na na vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; NMOS mirror load, M1 density
XBN2 bo na vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBON vmid bo vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58         ; carries what XBOP gives less the load; sinks any load (its gate swings)
XBOP ob vpgf vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=17.4 as=34.8 pd=120.29 ps=240.58      ; class-A source ~210 uA: sources 100 uA at sf (0.81x) with ~40 uA left in XBON
XBOC vmid vcp ob vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=17.4 pd=240.58 ps=120.29      ; cascode: high impedance to vdd (ripple)
XRZ  bo bz vss sky130_fd_pr__res_high_po w=1 l=3              ; ~1.4 kOhm nulling resistor
XCC  bz vmid sky130_fd_pr__cap_mim_m3_1 w=27 l=27             ; ~1.5 pF Miller cap
XCL  vmid vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50            ; ~5 pF decoupling at vmid

* ---- wire loads (estimates until drawn) -----------------------------------------------
Cw1 vpg vss 5f      ; core gate line
Cw2 vpgf vss 10f    ; gate line to four outputs
Cw3 vcp vss 10f     ; cascode gate line
Cw4 vng vss 8f     ; NMOS gate line to buffer
Cw6 ns vss 2f
Cw9 x vss 2f
Cw10 enb vss 3f
Cw11 nb1 vss 2f
Cw12 o1 vss 1f
Cw13 o2 vss 1f
Cw14 o3 vss 1f
Cw15 o4 vss 1f
Cw16 vref vss 3f
Cw17 bt vss 2f
Cw18 na vss 2f
Cw21 fa vss 2f
Cw22 fb vss 2f
Cw23 ob vss 2f
Cw19 bo vss 3f
Cw20 bz vss 1f
.ends bias
