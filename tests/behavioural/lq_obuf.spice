* ----------------------------------------------------------------------
* lq_obuf.spice  behavioural output buffer
* ----------------------------------------------------------------------
.subckt lq_obuf vdd vss a y
aadc [a] [da] adcb
.model adcb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=30p fall_delay=30p)
adac [da] [y] dacb
.model dacb dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=40p t_fall=40p)
.ends lq_obuf
