* ----------------------------------------------------------------------
* lq_cp.spice  behavioural charge pump with park
* ----------------------------------------------------------------------
.subckt lq_cp vdd vss up upb dn dnb ib itrim0 itrim1 itrim2 itrim3 park vpark vctl vc1
Rib ib vss 35k
* Icp = 100 uA x (8 + itrim) / 16, up into vctl, off in park
Bcp vss vctl I='100u*(8 + (v(itrim0,vss)>0.9) + 2*(v(itrim1,vss)>0.9) + 4*(v(itrim2,vss)>0.9) + 8*(v(itrim3,vss)>0.9))/16 * (v(up,vss) - v(dn,vss))/v(vdd,vss) * (v(park,vss) < 0.9)'
* park: vctl and vc1 to vpark through 1 kohm
Bpk1 vpark vctl I='(v(park,vss) > 0.9) * (v(vpark,vctl))/1k'
Bpk2 vpark vc1  I='(v(park,vss) > 0.9) * (v(vpark,vc1))/1k'
.ends lq_cp
