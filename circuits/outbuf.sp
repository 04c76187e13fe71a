* Duty-trimmed output buffer

* Four code-loaded inverter groups in cascade (A1 on ck_ring, B1, A2, B2), then a tapered chain.
* Each group has a PMOS pull-up, an NMOS pull-down about 2.5x stronger, and a code-selected load
* of PMOS gate capacitors on its output, so the code sets the group's rising edge. A groups rise on
* the falling ck_ring edge and set the rising edge of ck; B groups set its falling edge. A loads
* shrink as the code rises (unit on when d_i = 0) and B loads grow, so ck rises earlier and falls
* later, and the duty rises with the code. Each edge's trim is split over two groups so that at
* the end codes every trimmed node still reaches its rail at ss and 1 GHz.
* A bank unit is a PMOS whose gate is the trimmed node and whose source and drain are the bit
* line: with the line at vdd a channel forms below about 1 V and the whole swing sees Cox*W*L,
* with the line at 0 only overlap and junction remain.
.subckt outbuf ck_ring d0 d1 d2 d3 d4 d5 ck vdd vss

* ---- trim groups: A1 on ck_ring, then B1, A2, B2 in cascade ---------------------------
* A banks (line da_i = not d_i): unit on when d_i = 0; B banks (line db_i = d_i): on when d_i = 1
XMPA1 n1 ck_ring vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; trimmed rise: ~1.1 ps per unit (tt); 4 um keeps ck_ring load ~13 fF
XMNA1 n1 ck_ring vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; strong fall (~2.5x): the untrimmed edge stays short
XCA10 da0 n1 da0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=1  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; unit ~1.6 fF gate: LSB of the load DAC, half the step
XCA11 da1 n1 da1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=2  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 2 units
XCA12 da2 n1 da2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=4  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 4 units
XCA13 da3 n1 da3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=8  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 8 units
XCA14 da4 n1 da4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 16 units
XCA15 da5 n1 da5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 32 units
Cwn1 n1 vss 4f   ; wire: group A1 -> its bank -> group B1

XMPB1 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; as A1: the same delay per unit in all four groups
XMNB1 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; strong fall (~2.5x): the untrimmed edge stays short
XCB10 db0 n2 db0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=1  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; as bank A1
XCB11 db1 n2 db1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=2  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 2 units
XCB12 db2 n2 db2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=4  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 4 units
XCB13 db3 n2 db3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=8  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 8 units
XCB14 db4 n2 db4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 16 units
XCB15 db5 n2 db5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 32 units
XCBF vdd n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; fixed 8 units (and 8 on n6): centre D = 32 at 50%
Cwn2 n2 vss 4f   ; wire

XMPA2 n5 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; as A1: the same delay per unit in all four groups
XMNA2 n5 n2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; strong fall (~2.5x): the untrimmed edge stays short
XCA20 da0 n5 da0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=1  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; as bank A1
XCA21 da1 n5 da1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=2  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 2 units
XCA22 da2 n5 da2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=4  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 4 units
XCA23 da3 n5 da3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=8  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 8 units
XCA24 da4 n5 da4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 16 units
XCA25 da5 n5 da5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 32 units
Cwn5 n5 vss 4f   ; wire

XMPB2 n6 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; as A1: the same delay per unit in all four groups
XMNB2 n6 n5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; strong fall (~2.5x): the untrimmed edge stays short
XCB20 db0 n6 db0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=1  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; as bank A1
XCB21 db1 n6 db1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=2  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 2 units
XCB22 db2 n6 db2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=4  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 4 units
XCB23 db3 n6 db3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=8  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 8 units
XCB24 db4 n6 db4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 16 units
XCB25 db5 n6 db5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 32 units
XCBG vdd n6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.46 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; fixed 8 units, as on n2
Cwn6 n6 vss 4f   ; wire: group B2 -> its bank -> stage 3

* ---- bit-line drivers: bit i = 2^i unit inverters, so every bank unit sees the same line impedance
* da_i = not d_i (bank A), db_i = d_i (bank B)
XPDA0 da0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1  ad=0.12 as=0.12 pd=1.42 ps=1.42   ; unit per 2 bank units (A1+A2): ~3 kohm x 3 fF, a few ps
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
Cwda0 da0 vss 1f   ; bit lines to both banks: ~1 fF + 1 fF per 8 units (estimate)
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

* ---- tapered chain into 0.5 pF ----------------------------------------------------------
XMP3 n3 n6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; small: light load on the trimmed n6
XMN3 n3 n6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; P/N 2: mid threshold
Cwn3 n3 vss 3f   ; wire
XMP4 n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.9 as=13.9 pd=96.6 ps=96.6   ; x12: drives the large last stage
XMN4 n4 n3 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6   ; P/N 2
Cwn4 n4 vss 5f   ; wire to the output stage
XMP5 ck n4 vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=0.15 ad=55.7 as=55.7 pd=385 ps=385   ; P/N 3: the rise's triode tail matches the fall's,
XMN5 ck n4 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.6 as=18.6 pd=128.6 ps=128.6   ; so mean and crossing duty of ck agree
Cwck ck vss 10f   ; output net to the pad driver (estimate)

.ends outbuf
