* ring (behavioural): oscillator whose frequency follows the planned ring:
*   f = F_TOP * (1 + A_I*(vint - vdd/2) + A_P*(vprop - vdd/2)) / (1 + R_BAND*B)
* F_TOP = 1.45 GHz (band 0 at vmid), R_BAND = 0.07 (7% top step), A_I = 0.2875/V
* (K_I = 230 MHz/V at 800 MHz), A_P = 0.625/V (K_P = 500 MHz/V at 800 MHz). B = b4..b0.
* Ports: vint vprop ibias en b0 b1 b2 b3 b4 ck_ring vdd vss   (same as circuits/ring.sp)
.subckt ring vint vprop ibias en b0 b1 b2 b3 b4 ck_ring vdd vss
.param F_TOP=1.45 R_BAND=0.07 A_I=0.2875 A_P=0.625
Rib ibias vss 60k
Bf fghz vss V = max(0.05, (v(en)>{vdd/2})*{F_TOP}*(1+{A_I}*(v(vint)-{vdd/2})+{A_P}*(v(vprop)-{vdd/2}))
+ /(1+{R_BAND}*((v(b0)>{vdd/2})+2*(v(b1)>{vdd/2})+4*(v(b2)>{vdd/2})+8*(v(b3)>{vdd/2})+16*(v(b4)>{vdd/2}))))
Rf fghz vss 1e9
Aosc fghz dck ring_osc
Aout [dck] [ck_ring] ring_dac
.model ring_osc d_osc(cntl_array=[0 0.05 10] freq_array=[50e6 50e6 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.model ring_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40e-12 t_fall=40e-12)
.ends ring
