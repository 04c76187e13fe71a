* outbuf (behavioural): ideal buffer from ck_ring to ck with a 100 ps delay; d0..d5 not read.
* Ports: ck_ring d0 d1 d2 d3 d4 d5 ck vdd vss   (same as circuits/outbuf.sp)
.subckt outbuf ck_ring d0 d1 d2 d3 d4 d5 ck vdd vss
Ain [ck_ring] [dck] ob_adc
Aout [dck] [ck] ob_dac
.model ob_adc adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=100e-12 fall_delay=100e-12)
.model ob_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60e-12 t_fall=60e-12)
.ends outbuf
