* cp_prop (behavioural): ideal proportional pump (C+1)*5 uA into R_P = 10 k to vmid, C_P = 1 pF; pre stops it and ties vprop to vmid.
* Ports: up upb dn dnb ibias pre vmid c0 c1 c2 c3 vprop vdd vss   (same as circuits/cp_prop.sp)
.subckt cp_prop up upb dn dnb ibias pre vmid c0 c1 c2 c3 vprop vdd vss
Rib ibias vss 60k
Bpump vss vprop I = (1-(v(pre)>{vdd/2}))*5u*(1+(v(c0)>{vdd/2})+2*(v(c1)>{vdd/2})+4*(v(c2)>{vdd/2})+8*(v(c3)>{vdd/2}))*(v(up)-v(dn))/{vdd}
Rp vprop vmid 10k
Cp vprop vss 1p
Spre vprop vmid pre vss cpp_sw
.model cpp_sw sw(vt={vdd/2} vh=0.01 ron=100 roff=1e12)
.ends cp_prop
