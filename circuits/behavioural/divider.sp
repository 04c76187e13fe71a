* divider (behavioural): ideal divider by its parameter ND (default 16); n0..n4 are not read.
* Ports: ck_ring n0 n1 n2 n3 n4 fb vdd vss   (same as circuits/divider.sp)
.subckt divider ck_ring n0 n1 n2 n3 n4 fb vdd vss ND=16
Ain [ck_ring] [dck] div_adc
Adiv dck dfb div_n
Aout [dfb] [fb] div_dac
.model div_adc adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1e-12 fall_delay=1e-12)
.model div_n d_fdiv(div_factor={ND} high_cycles={ND/2} i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model div_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40e-12 t_fall=40e-12)
.ends divider
