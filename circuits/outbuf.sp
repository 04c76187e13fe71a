* outbuf: duty-trimmed clock output buffer, ck_ring -> ck into 0.5 pF (load is the deck's).
* Ports: ck_ring d0 d1 d2 d3 d4 d5 ck vdd vss   (order is the interface; D = d5..d0, d0 = LSB)
* Direction: a HIGHER code D raises the high share (duty) at ck; D = 32 is about 50% at tt for a
*   50% input; monotonic in D. ck is the complement of ck_ring (five inversions).
* Figures at tt (runs in /work/dev/outbuf/REPORT.md): duty step, trim range, power at 1 GHz.
*
* Scheme: two code-trimmed inverter groups, then a tapered chain.
*   Group A (on ck_ring, out n1) and group B (on n1, out n2) each have a moderate PMOS pull-up,
*   a strong NMOS pull-down and a code-selected load of PMOS gate capacitors on the output.
*   The load sets each group's PMOS-driven rising edge: n1 rises on the falling ck_ring edge,
*   n2 on the rising one. Group A's load shrinks as D rises (units on when d_i = 0), group B's
*   grows: the ck rising edge comes earlier and the falling edge later, so duty rises with D.
*   Why not strength-selected legs (reference): 63 steps of ~4 ps need an LSB leg ~1/70 of the
*   stage, i.e. > 40 um of devices on ck_ring (> 60 fF against 20 fF); delay is 1/strength
*   (largest step 1.3...1.5x the mean); and the NMOS-driven edge's delay step grows 2.4x from ff
*   to ss while the PMOS-driven one is flat (measured). A switched gate-capacitor load is linear
*   in D by construction (every bit is 2^i identical units with its own 2^i-unit line driver),
*   keeps ck_ring light, and with PMOS-driven trimmed edges the step barely moves ff -> ss.
*   A bank unit is a PMOS whose gate is the trimmed node and whose source/drain is the bit line:
*   line at vdd -> channel formed below ~1.0 V, the whole 0 -> threshold swing sees Cox*W*L;
*   line at 0 -> no channel, only overlap and depletion remain.
.subckt outbuf ck_ring d0 d1 d2 d3 d4 d5 ck vdd vss

* ---- group A: first stage on ck_ring ------------------------------------------------------
XMPA n1 ck_ring vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; sets the trimmed rise: ~2.2 ps/fF
XMNA n1 ck_ring vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; ~2.5x the pull-up: untrimmed fall stays short
* bank A on n1: bit i = 2^i units, unit on (line high) when d_i = 0
XCA0 da0 n1 da0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=1  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; unit ~1 fF: LSB of the load DAC
XCA1 da1 n1 da1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=2  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 2 units
XCA2 da2 n1 da2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=4  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 4 units
XCA3 da3 n1 da3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=8  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 8 units
XCA4 da4 n1 da4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 16 units
XCA5 da5 n1 da5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 32 units
Cwn1 n1 vss 4f   ; wire: stage A -> bank A (63 units) -> stage B

* ---- group B: second stage on n1 ----------------------------------------------------------
XMPB n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; same as group A: matched trim per code
XMNB n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; strong fall, as group A
* bank B on n2: unit on (line high) when d_i = 1
XCB0 db0 n2 db0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=1  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; as bank A
XCB1 db1 n2 db1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=2  ad=0.12 as=0.12 pd=1.42 ps=1.42
XCB2 db2 n2 db2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=4  ad=0.12 as=0.12 pd=1.42 ps=1.42
XCB3 db3 n2 db3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=8  ad=0.12 as=0.12 pd=1.42 ps=1.42
XCB4 db4 n2 db4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCB5 db5 n2 db5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cwn2 n2 vss 4f   ; wire: stage B -> bank B -> stage 3

* ---- bit-line drivers: bit i = 2^i unit inverters, so each unit sees the same line impedance -
* da_i = not d_i (bank A), db_i = d_i (bank B)
XPDA0 da0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; unit: ~3 kohm x 1 fF, bounce ~50 mV
XNDA0 da0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; unit pull-down
XPDB0 db0 da0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; unit
XNDB0 db0 da0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; unit
XPDA1 da1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 2 units
XNDA1 da1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2  ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDB1 db1 da1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2  ad=0.12 as=0.12 pd=1.42 ps=1.42
XNDB1 db1 da1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2  ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDA2 da2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 4 units
XNDA2 da2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4  ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDB2 db2 da2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4  ad=0.12 as=0.12 pd=1.42 ps=1.42
XNDB2 db2 da2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4  ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDA3 da3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 8 units
XNDA3 da3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8  ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDB3 db3 da3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8  ad=0.12 as=0.12 pd=1.42 ps=1.42
XNDB3 db3 da3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8  ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDA4 da4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 16 units
XNDA4 da4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDB4 db4 da4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNDB4 db4 da4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDA5 da5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 32 units
XNDA5 da5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDB5 db5 da5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNDB5 db5 da5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cwda0 da0 vss 1f   ; bit lines: short local runs, ~1 fF + 1 fF per 8 units
Cwda1 da1 vss 1f
Cwda2 da2 vss 1.5f
Cwda3 da3 vss 2f
Cwda4 da4 vss 3f
Cwda5 da5 vss 5f
Cwdb0 db0 vss 1f
Cwdb1 db1 vss 1f
Cwdb2 db2 vss 1.5f
Cwdb3 db3 vss 2f
Cwdb4 db4 vss 3f
Cwdb5 db5 vss 5f

* ---- tapered chain, ~4x per stage, into 0.5 pF ----------------------------------------------
XMP3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; small: light load on trimmed n2
XMN3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58   ; P/N 2: mid threshold
Cwn3 n3 vss 3f   ; wire
XMP4 n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6   ; 4x stage 3
XMN4 n4 n3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6   ; 4x stage 3
Cwn4 n4 vss 5f   ; wire to the output stage
XMP5 ck n4 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.9 as=13.9 pd=96.6 ps=96.6   ; 0.5 pF rise 10-90 < 150 ps
XMN5 ck n4 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6   ; 0.5 pF fall, P/N 2
Cwck ck vss 10f   ; output net to the pad driver (estimate)

.ends outbuf
