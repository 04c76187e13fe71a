* Programmable TSPC divider
*
* Pulse swallow: a 2/3 TSPC prescaler (full rate) clocks a 4-bit synchronous down-counter
* (half rate or less). The counter runs P = n4..n1 prescaler cycles, P down to 1; in its last
* cycle (terminal count, TC, state 1) the prescaler divides by 3 if n0 = 1, so N = 2P + n0.
* At TC the counter loads P straight from n4..n1 and a flip-flop loads n0 on the same edge:
* n is read only there (DR-10), so a change of n takes effect whole at the next TC.
* fb is TC retimed by one more counter flip-flop: one clean rising edge every N ck_ring edges.
* No reset: every counter state counts down to TC (at most 16 counter cycles), the prescaler
* leaves its unused state 11 in one cycle, so any power-up state settles within two fb periods.
*
* Helpers below are parts of this block only (prefix divider_).

* TSPC positive-edge flip-flop (Yuan-Svensson, 9T): q = NOT d sampled at the rising ck.
* Counter rate (<= 1 GHz); stage 2 discharges faster than stage 3 pulls down, which keeps the
* known output dip (q held high across an edge) small.
.subckt divider_ff ck d q vdd vss
XMp1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.29 ps=2.58       ; stage 1 pull-up, series with clock: 2x
XMp2 n1 ck s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.29       ; stage 1 clock gate (open while ck low)
XMn1 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; stage 1 pull-down, minimum
XMp3 n2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   ; precharge n2 while ck low
XMn2 n2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.29       ; evaluate: strong, beats stage 3 (dip)
XMn3 s2 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.29 ps=2.58      ; clocked foot
XMp4 q n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1    ; output pull-up drives the logic fan-out
XMn4 q ck s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13     ; output pull-down, clocked
XMn5 s3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26   ; kept below Mn2/Mn3: small dip
Cw1 s1 vss 0.5f   ; between series devices (estimate)
Cw2 n1 vss 1f     ; stage 1 output, short
Cw3 n2 vss 1f     ; stage 2 output, short
Cw4 s2 vss 0.5f
Cw5 s3 vss 0.5f
.ends divider_ff

* static gates for the counter logic (counter rate); w sets drive, 2:1 p:n for series stacks
.subckt divider_inv a y vdd vss wn=0.42 wp=0.84
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends divider_inv

.subckt divider_nand2 a b y vdd vss
XMna y a s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13      ; two in series: 2x
XMnb s b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Cw1 s vss 0.3f
.ends divider_nand2

.subckt divider_nand3 a b c y vdd vss
XMna y a s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.18 pd=3.1 ps=1.55     ; three in series: 3x
XMnb s1 b s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.18 as=0.18 pd=1.55 ps=1.55
XMnc s2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.18 as=0.37 pd=1.55 ps=3.1
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Cw1 s1 vss 0.3f
Cw2 s2 vss 0.3f
.ends divider_nand3

.subckt divider_nor2 a b y vdd vss
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpa s a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.24 as=0.49 pd=1.97 ps=3.94    ; two pfets in series: 4x
XMpb y b s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.24 pd=3.94 ps=1.97
Cw1 s vss 0.3f
.ends divider_nor2

.subckt divider_nor3 a b c y vdd vss
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpa s1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58      ; three pfets in series: off the TC path
XMpb s2 b s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMpc y c s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
Cw1 s1 vss 0.3f
Cw2 s2 vss 0.3f
.ends divider_nor3

* y = NOT(a.b + c)
.subckt divider_aoi21 a b c y vdd vss
XMna y a s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13
XMnb s b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26
XMnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpa t a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMpb t b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMpc y c t vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Cw1 s vss 0.3f
Cw2 t vss 0.3f
.ends divider_aoi21

* y = NOT(a.b + c.d); with complementary inputs it is the counter's XOR/XNOR
.subckt divider_aoi22 a b c d y vdd vss
XMna y a s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13
XMnb s1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26
XMnc y c s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13
XMnd s2 d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26
XMpa t a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMpb t b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMpc y c t vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMpd y d t vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Cw1 s1 vss 0.3f
Cw2 s2 vss 0.3f
Cw3 t vss 0.3f
.ends divider_aoi22

.subckt divider ck_ring n0 n1 n2 n3 n4 fb vdd vss
*
* --- clock input: two inverters, small first one keeps the load on ck_ring near 3 fF
XMi1n ckb ck_ring vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   ; ~3 fF input load
XMi1p ckb ck_ring vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMi2n ckp ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; drives 8 clocked prescaler gates
XMi2p ckp ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
*
* --- 2/3 prescaler, state (A, B), full rate.  A+ = NOR(A, B.MC), B+ = A.
* MC = 0: A toggles (/2).  MC = 1: 10 -> 01 -> 00 -> 10 (/3).  11 -> 01 (leaves the unused state).
* FF1 with the gate in its first stage: n1 = A + B.MC = NOT(ab.(bb + mcb)); output ab = NOT A.
XP1a p1s ab vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58      ; /2 loop pull-up: the speed path
XP1b p1t bb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.43 pd=1.79 ps=3.58      ; B.MC branch, has a whole ck period
XP1c p1s mcb p1t vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.22 pd=3.58 ps=1.79
XP1k p1n1 ckp p1s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; clock gate in the pull-up stack
XN1a p1n1 ab p1u vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1b p1u bb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1c p1u mcb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2k p1n2 ckp vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1   ; precharge
XN2a p1n2 p1n1 p1y vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.22 pd=3.58 ps=1.79   ; evaluate: stronger than stage 3 pull-down
XN2k p1y ckp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.43 pd=1.79 ps=3.58
XP3a ab p1n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; output drives FF1 stage 1 and the A inverter
XN3k ab ckp p1z vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.29        ; kept weaker than Mn2: small dip on ab
XN3a p1z p1n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.29 ps=2.58
* A = NOT ab: skewed low (strong n) so a dip on ab held high is not seen on A
XMan a ab vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMap a ab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* FF2: B+ = A, output bb = NOT B
XP4a p2s a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.29 ps=2.58
XP4k p2n1 ckp p2s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.29
XN4a p2n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58
XP5k p2n2 ckp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN5a p2n2 p2n1 p2y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.29
XN5k p2y ckp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.29 ps=2.58
XP6a bb p2n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XN6k bb ckp p2z vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13
XN6a p2z p2n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26
*
* --- counter clock cc = A (rising edge once a prescaler cycle), buffered for six flip-flops
Xcb1 a ccb vdd vss divider_inv wn=0.84 wp=1.68
Xcb2 ccb cc vdd vss divider_inv wn=2 wp=4                   ; 6 flops x 4 clocked gates, ~35 fF
*
* --- 4-bit down-counter c3..c0: next = c - 1, or P = n4..n1 at TC (c = 0001, where c - 1 = 0).
* Each flop takes NOT(next) = AOI21(tc, p_i, dec_i), so its output is c_i itself.
Xf0 cc ld0 c0 vdd vss divider_ff
Xf1 cc ld1 c1 vdd vss divider_ff
Xf2 cc ld2 c2 vdd vss divider_ff
Xf3 cc ld3 c3 vdd vss divider_ff
Xv0 c0 cb0 vdd vss divider_inv
Xv1 c1 cb1 vdd vss divider_inv
Xv2 c2 cb2 vdd vss divider_inv
Xv3 c3 cb3 vdd vss divider_inv
* decrement: bit i toggles when all lower bits are 0
Xd1 c1 cb0 cb1 c0 dec1 vdd vss divider_aoi22              ; XNOR(c1, c0)
Xz1 c0 c1 z1 vdd vss divider_nor2                          ; c0 = c1 = 0
Xz1b cb0 cb1 z1b vdd vss divider_nand2
Xd2 c2 z1 cb2 z1b dec2 vdd vss divider_aoi22               ; XOR(c2, z1)
Xz2 c0 c1 c2 z2 vdd vss divider_nor3
Xz2b cb0 cb1 cb2 z2b vdd vss divider_nand3
Xd3 c3 z2 cb3 z2b dec3 vdd vss divider_aoi22               ; XOR(c3, z2)
* terminal count c = 0001
Xtx cb0 c1 tx vdd vss divider_nor2
Xty c2 c3 ty vdd vss divider_nor2
Xtn tx ty tcb vdd vss divider_nand2
Xti tcb tc vdd vss divider_inv wn=0.84 wp=1.68              ; fans out to 7 gates
* load: next_i = dec_i + tc.p_i (dec = 0 at TC)
Xl0 tc n1 cb0 ld0 vdd vss divider_aoi21
Xl1 tc n2 dec1 ld1 vdd vss divider_aoi21
Xl2 tc n3 dec2 ld2 vdd vss divider_aoi21
Xl3 tc n4 dec3 ld3 vdd vss divider_aoi21
* n0 held from TC to TC: n0l+ = tc ? n0 : n0l
Xm0 tc n0 tcb n0l ldm vdd vss divider_aoi22
Xfm cc ldm n0l vdd vss divider_ff
* modulus control to the prescaler: /3 in the TC cycle when n0l = 1
Xmc tc n0l mcb vdd vss divider_nand2
*
* --- output: fbq = tc one counter cycle later (rises on the cc edge that leaves TC)
Xfb cc tcb fbq vdd vss divider_ff
Xo1 fbq fbb vdd vss divider_inv wn=1 wp=0.84               ; trips low: blind to a dip on fbq
Xo2 fbb fb vdd vss divider_inv wn=1.5 wp=3                  ; 15 fF load, ~40 ps edges
*
* --- wire loads until drawn (estimates)
Cw1 ckb vss 1f      ; input inverter to clock driver
Cw2 ckp vss 4f      ; prescaler clock spine, 8 gates
Cw3 p1s vss 0.5f
Cw4 p1t vss 0.5f
Cw5 p1u vss 0.5f
Cw6 p1n1 vss 1f
Cw7 p1y vss 0.5f
Cw8 p1n2 vss 1f
Cw9 p1z vss 0.5f
Cw10 ab vss 2f      ; FF1 output back to its own stage 1 and to the A inverter
Cw11 a vss 2f
Cw12 p2s vss 0.5f
Cw13 p2n1 vss 1f
Cw14 p2y vss 0.5f
Cw15 p2n2 vss 1f
Cw16 p2z vss 0.5f
Cw17 bb vss 2f      ; FF2 output back to FF1
Cw18 mcb vss 3f     ; from the counter logic to the prescaler
Cw19 ccb vss 1f
Cw20 cc vss 6f      ; counter clock to six flops
Cw21 c0 vss 2f
Cw22 c1 vss 2f
Cw23 c2 vss 2f
Cw24 c3 vss 2f
Cw25 cb0 vss 2f
Cw26 cb1 vss 2f
Cw27 cb2 vss 2f
Cw28 cb3 vss 1.5f
Cw29 dec1 vss 1f
Cw30 dec2 vss 1f
Cw31 dec3 vss 1f
Cw32 z1 vss 1f
Cw33 z1b vss 1f
Cw34 z2 vss 1f
Cw35 z2b vss 1f
Cw36 tx vss 1f
Cw37 ty vss 1f
Cw38 tcb vss 2f
Cw39 tc vss 3f      ; TC fans out across the counter
Cw40 ld0 vss 1f
Cw41 ld1 vss 1f
Cw42 ld2 vss 1f
Cw43 ld3 vss 1f
Cw44 ldm vss 1f
Cw45 n0l vss 1.5f
Cw46 fbq vss 1f
Cw47 fbb vss 1f
.ends divider
