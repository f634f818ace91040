* ----------------------------------------------------------------------
* lq_ring.spice  behavioural banded ring, a controlled digital oscillator
* ----------------------------------------------------------------------
.subckt lq_ring vdd vss en vctl ib b0 b1 b2 b3 b4 b5 osc
.param kappa=0.2 flo=0.47 fhi=1.57
Rib ib vss 20k
* f = f0(code) (1 + kappa (vctl - 0.9 V)), f0 from 470 to 1570 MHz linear in the code, GHz
Bf fghz vss V='({flo} + ({fhi}-{flo})*((v(b0,vss)>0.9) + 2*(v(b1,vss)>0.9) + 4*(v(b2,vss)>0.9) + 8*(v(b3,vss)>0.9) + 16*(v(b4,vss)>0.9) + 32*(v(b5,vss)>0.9))/63) * (1 + {kappa}*(v(vctl,vss) - 0.9))'
aosc fghz dosc vco
.model vco d_osc(cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
aen [en] [den] adcb
.model adcb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
aand [dosc den] dout andg
.model andg d_and(rise_delay=1p fall_delay=1p)
adac [dout] [osc] dacb
.model dacb dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=40p t_fall=40p)
.ends lq_ring
