* vielo_core: the eight VIELO blocks joined into the loop (not a sign-off cell; decks include it
* after the blocks themselves, which come from $SIGNOFF_NETLIST or circuits/behavioural/).
* Ports: ref pre en b0..b4 n0..n4 ci0..ci3 cp0..cp3 d0..d5 ck fb dd vhi vlo vdd vss
*   ref   50 MHz reference in          pre  calibration hold (PFD reset, pumps parked at vmid)
*   en    bias and ring enable          b*   ring band (0 fastest, 31 slowest)
*   n*    divide ratio N (10...20)      ci*  integral pump code, cp* proportional pump code
*   d*    duty code (higher: more duty) ck   output clock (the deck loads it with 0.5 pF)
*   fb    divider output to the PFD     dd   duty detector decision (1: duty > 50%)
*   vhi/vlo  vint near the top/bottom of its window
* Inner nets for probing: vint vprop vmid up dn ck_ring.
.subckt vielo_core ref pre en b0 b1 b2 b3 b4 n0 n1 n2 n3 n4 ci0 ci1 ci2 ci3 cp0 cp1 cp2 cp3
+ d0 d1 d2 d3 d4 d5 ck fb dd vhi vlo vdd vss
Xbias en ibias_cpi ibias_cpp ibias_ring ibias_dd vmid vdd vss bias
Xpfd ref fb pre up upb dn dnb vdd vss pfd
Xcpi up upb dn dnb ibias_cpi pre vmid ci0 ci1 ci2 ci3 vint vhi vlo vdd vss cp_int
Xcpp up upb dn dnb ibias_cpp pre vmid cp0 cp1 cp2 cp3 vprop vdd vss cp_prop
Xring vint vprop ibias_ring en b0 b1 b2 b3 b4 ck_ring vdd vss ring
Xdiv ck_ring n0 n1 n2 n3 n4 fb vdd vss divider
Xbuf ck_ring d0 d1 d2 d3 d4 d5 ck vdd vss outbuf
Xdd ck ibias_dd dd vdd vss duty_det
.ends vielo_core
