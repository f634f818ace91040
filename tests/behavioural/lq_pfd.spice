* ----------------------------------------------------------------------
* lq_pfd.spice  behavioural PFD of ideal flops
* ----------------------------------------------------------------------
.subckt lq_pfd vdd vss rstb ref fb up upb dn dnb wide
Rld1 ref vss 1g
Rld2 fb vss 1g
* matched input stages: refs and fbs, threshold vdd/2
Erefs refs vss vol='v(ref,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0'
Efbs  fbs  vss vol='v(fb,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0'
aadc [refs fbs rstb] [drefs dfbs drstb] adcb
.model adcb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
aone one oneg
.model oneg d_pullup(load=0)
* flops with an AND reset of 150 ps
aup one drefs zero_s rst dup dupb dff
adn one dfbs  zero_s rst ddn ddnb dff
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p ic=0)
azero zero_s zerog
.model zerog d_pulldown(load=0)
aand [dup ddn] both andg
.model andg d_and(rise_delay=150p fall_delay=20p)
ainv drstb nrst invg
.model invg d_inverter(rise_delay=1p fall_delay=1p)
aor [both nrst] rst org
.model org d_or(rise_delay=1p fall_delay=1p)
* wide: up or dn longer than 1 ns
aor2 [dup ddn] anyp org
adl anyp anyd dly
.model dly d_buffer(rise_delay=1n fall_delay=1p)
aw [anyp anyd] dwide andw
.model andw d_and(rise_delay=1p fall_delay=1p)
adac [dup dupb ddn ddnb dwide] [up upb dn dnb wide] dacb
.model dacb dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p)
.ends lq_pfd
