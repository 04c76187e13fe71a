* bias (behavioural): ideal 10 uA outputs and an ideal vmid = vdd/2.
* Ports: en ibias_cpi ibias_cpp ibias_ring ibias_dd vmid vdd vss   (same as circuits/bias.sp)
.subckt bias en ibias_cpi ibias_cpp ibias_ring ibias_dd vmid vdd vss
I1 vdd ibias_cpi DC 10u
I2 vdd ibias_cpp DC 10u
I3 vdd ibias_ring DC 10u
I4 vdd ibias_dd DC 10u
Vm vmid vss DC {vdd/2}
.ends bias
