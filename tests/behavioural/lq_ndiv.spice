* ----------------------------------------------------------------------
* lq_ndiv.spice  behavioural feedback divider by 12
* ----------------------------------------------------------------------
.subckt lq_ndiv vdd vss ck n0 n1 n2 n3 rstb fb
.param ndiv=12
aadc [ck rstb] [dck drstb] adcb
.model adcb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
aand [dck drstb] dckg andg
.model andg d_and(rise_delay=1p fall_delay=1p)
* first fb rising edge 6 ck edges after release
adiv dckg dfb divg
.model divg d_fdiv(div_factor={ndiv} high_cycles=6 i_count=6 rise_delay=200p fall_delay=200p)
adac [dfb] [fb] dacb
.model dacb dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=40p t_fall=40p)
.ends lq_ndiv
