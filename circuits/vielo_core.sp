* The VIELO loop: the eight blocks joined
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
