* cp_int (behavioural): ideal integral pump (C+1)*5 uA onto C_I = 10 pF; pre ties vint to vmid.
* Ports: up upb dn dnb ibias pre vmid c0 c1 c2 c3 vint vhi vlo vdd vss   (same as circuits/cp_int.sp)
.subckt cp_int up upb dn dnb ibias pre vmid c0 c1 c2 c3 vint vhi vlo vdd vss
Rib ibias vss 60k
Bpump vss vint I = (1-(v(pre)>{vdd/2}))*5u*(1+(v(c0)>{vdd/2})+2*(v(c1)>{vdd/2})+4*(v(c2)>{vdd/2})+8*(v(c3)>{vdd/2}))*(v(up)-v(dn))/{vdd}
Spre vint vmid pre vss cpi_sw
Ci vint vss 10p
Bhi vhi vss V = {vdd}*(v(vint)>1.25)
Blo vlo vss V = {vdd}*(v(vint)<0.45)
.model cpi_sw sw(vt={vdd/2} vh=0.01 ron=100 roff=1e12)
.ends cp_int
