* ----------------------------------------------------------------------
* lq_duty.spice  behavioural duty adjuster without trim
* ----------------------------------------------------------------------
.subckt lq_duty vdd vss osc ib t0 t1 t2 t3 t4 t5 t6 ck ckb
Rib ib vss 35k
aadc [osc] [dosc] adcb
.model adcb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
* ck follows osc, ckb its complement
ainv dosc dckb invg
.model invg d_inverter(rise_delay=1p fall_delay=1p)
abuf dosc dck bufg
.model bufg d_buffer(rise_delay=1p fall_delay=1p)
adac [dck dckb] [ck ckb] dacb
.model dacb dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=40p t_fall=40p)
.ends lq_duty
