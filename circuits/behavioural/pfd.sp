* pfd (behavioural): ideal tri-state PFD with a 200 ps reset delay; pre holds both flops in reset.
* Ports: ref fb pre up upb dn dnb vdd vss   (same as circuits/pfd.sp)
.subckt pfd ref fb pre up upb dn dnb vdd vss
Ain [ref fb pre] [dref dfb dpre] pfd_adc
Aup dhi dref dnull drst qup qupb pfd_ff
Adn dhi dfb dnull drst qdn qdnb pfd_ff
Aand [qup qdn] both pfd_and
Aor [both dpre] drst pfd_or
Ahi dhi pfd_one
Aout [qup qupb qdn qdnb] [up upb dn dnb] pfd_dac
.model pfd_adc adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_ff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model pfd_and d_and(rise_delay=200e-12 fall_delay=1e-12)
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_one d_pullup(load=0)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20e-12 t_fall=20e-12)
.ends pfd
