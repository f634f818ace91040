* ----------------------------------------------------------------------
* lq_top.spice  analog top, instances only
* ----------------------------------------------------------------------
* A deck includes the cells ($SIGNOFF_NETLIST) first, then this file.
.subckt lq_top vdd vss ref i ib q qb en ring_en park rstb b0 b1 b2 b3 b4 b5 n0 n1 n2 n3
+ t0 t1 t2 t3 t4 t5 t6 itrim0 itrim1 itrim2 itrim3 pk_lo pk_hi pre_en cmp_clk wide p0 p1 p2 p3 dec

* ---- loop
xbias vdd vss en ib_cp ib_ring ib_duty vpark pk_lo pk_hi lq_bias
xpfd  vdd vss rstb ref fb up upb dn dnb wide lq_pfd
xcp   vdd vss up upb dn dnb ib_cp itrim0 itrim1 itrim2 itrim3 park vpark vctl vc1 lq_cp
xlpf  vctl vc1 vss lq_lpf
xring vdd vss ring_en vctl ib_ring b0 b1 b2 b3 b4 b5 osc lq_ring

* ---- clock path
xduty vdd vss osc ib_duty t0 t1 t2 t3 t4 t5 t6 ck ckb lq_duty
xdiv2 vdd vss ck ckb rstb di dib dq dqb itap lq_div2
xobi  vdd vss di  i  lq_obuf
xobib vdd vss dib ib lq_obuf
xobq  vdd vss dq  q  lq_obuf
xobqb vdd vss dqb qb lq_obuf
xndiv vdd vss itap n0 n1 n2 n3 rstb fb lq_ndiv

* ---- pins the logic reads
xpre  vdd vss pre_en osc p0 p1 p2 p3 lq_pre16
xqdet vdd vss i q ib qb xp xn lq_qdet
xcmp  vdd vss cmp_clk xp xn dec lq_cmp
.ends lq_top
