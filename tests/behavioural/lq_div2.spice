* ----------------------------------------------------------------------
* lq_div2.spice  behavioural divide-by-2, a two-flop Johnson counter
* ----------------------------------------------------------------------
.subckt lq_div2 vdd vss ck ckb rstb i ib q qb itap
aadc [ck ckb rstb] [dck dckb drstb] adcb
.model adcb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
ainv drstb drst invg
.model invg d_inverter(rise_delay=1p fall_delay=1p)
azero zero_s zerog
.model zerog d_pulldown(load=0)
* I toggles on ck, Q follows I on ckb; itap is I
afi dqb dck  zero_s drst di  dib dff
afq di  dckb zero_s drst dq  dqb dff
.model dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p ic=0)
adac [di dib dq dqb di] [i ib q qb itap] dacb
.model dacb dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=40p t_fall=40p)
.ends lq_div2
