* duty_det (behavioural): two-pole RC (tau = 30 ns) on ck against vdd/2, ideal comparator.
* Ports: ck ibias_dd dd vdd vss   (same as circuits/duty_det.sp)
.subckt duty_det ck ibias_dd dd vdd vss
Rib ibias_dd vss 60k
R1 ck f1 300k
C1 f1 vss 0.1p
E1 f1b vss f1 vss 1
R2 f1b f2 300k
C2 f2 vss 0.1p
Bdd dd vss V = {vdd}*(v(f2)>{vdd/2})
.ends duty_det
