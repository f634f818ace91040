* ----------------------------------------------------------------------
* lq_pre16.spice  divide-by-16 prescaler with a clean stop
* ----------------------------------------------------------------------
.subckt lq_pre16 vdd vss en osc p0 p1 p2 p3

* ---- en latch and gate
* ens follows en only while osc is low, so oscg = AND(osc, ens) has no runt pulse when en moves;
* en = 0 passes no more rising edges. There is no reset: the logic reads p[3:0] at each window's
* start and end.
Xg1p  ga    en    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: en is slow; latch stage A = NOT en while osc low
Xg2p  la    osc   ga  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: light load on osc
Xg3n  la    en    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xg4p  gb    la    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: latch stage B = en while osc low, holds while high
Xg5p  ens   osc   gb  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xg6n  ens   la    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xg7n  gn1   osc   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND(osc, ens): W=0.84 series pair, osc at the rail side
Xg8n  oscgb ens   gn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xg9p  oscgb osc   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84: fast rise of oscgb
Xg10p oscgb ens   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: ens moves only while osc is low
Xg11n oscg  oscgb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84: drives stage 1's clock gates (~5 fF) at 2.3 GHz
Xg11p oscg  oscgb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ W=1.68: matched rise

* ---- stage 1: TSPC divide-by-2 on oscg
* Up to 2.3 GHz at ff. While oscg is low a clocked inverter from p0 holds QB1, so a stopped count
* does not leak away.
Xa1p  a1  qb1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ S1: W=0.84 series pull-up, X follows D = QB1 within the oscg low phase (~200 ps at 2.3 GHz)
Xa2p  x1  oscg  a1  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ S1 clocked pull-up
Xa3n  x1  qb1   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ S1 pull-down
Xa4p  y1  oscg  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ S2 precharge
Xa5n  y1  x1    a2  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84: S2 evaluates before S3's pull-down can glitch QB1
Xa6n  a2  oscg  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xa7p  qb1 y1    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ S3 pull-up
Xa8n  qb1 oscg  a3  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64: S3 pull-down
Xa9n  a3  y1    vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64
Xa10n p0  qb1   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ p0 = NOT QB1: drives the pin, the keeper and stage 2's clock
Xa10p p0  qb1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched rise
Xa11p a4  p0    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper (on while oscg low): minimum, no fight while counting
Xa12p qb1 oscg  a4  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clocked pull-up
Xa13n qb1 oscgb a5  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clocked pull-down
Xa14n a5  p0    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper

* ---- stage 2: static toggle on p0's falling edge
* Transmission-gate master-slave flops with clocked-inverter keepers, static at either clock level.
Xb0n  c2  p0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local clock inverter
Xb0p  c2  p0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ local clock inverter
Xb1n  s2  p0  m2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master gate (open while c2 low): D = s2 (toggle)
Xb1p  s2  c2  m2  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master gate, pfet half
Xb2n  mb2 m2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master inverter
Xb2p  mb2 m2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master inverter
Xb3p  b3  mb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (on while c2 high): minimum
Xb4p  m2  p0  b3  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock
Xb5n  m2  c2  b4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock
Xb6n  b4  mb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
Xb7n  mb2 c2  s2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave gate (open while c2 high)
Xb7p  mb2 p0  s2  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave gate, pfet half
Xb8n  p1  s2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave inverter: p1 = NOT s2, drives the pin and stage 3
Xb8p  p1  s2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave inverter
Xb9p  b5  p1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (on while c2 low): minimum
Xb10p s2  c2  b5  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock
Xb11n s2  p0  b6  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock
Xb12n b6  p1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper

* ---- stage 3: as stage 2, on p1's falling edge
Xc0n  c3  p1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xc0p  c3  p1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 2
Xc1n  s3  p1  m3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xc1p  s3  c3  m3  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xc2n  mb3 m3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xc2p  mb3 m3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 2
Xc3p  c3a mb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xc4p  m3  p1  c3a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xc5n  m3  c3  c3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xc6n  c3b mb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xc7n  mb3 c3  s3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xc7p  mb3 p1  s3  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xc8n  p2  s3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xc8p  p2  s3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 2
Xc9p  c3c p2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xc10p s3  c3  c3c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xc11n s3  p1  c3d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xc12n c3d p2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2

* ---- stage 4: as stage 2, on p2's falling edge
Xd0n  c4  p2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xd0p  c4  p2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 2
Xd1n  s4  p2  m4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xd1p  s4  c4  m4  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xd2n  mb4 m4  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xd2p  mb4 m4  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 2
Xd3p  d4a mb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xd4p  m4  p2  d4a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xd5n  m4  c4  d4b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xd6n  d4b mb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xd7n  mb4 c4  s4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xd7p  mb4 p2  s4  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xd8n  p3  s4  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xd8p  p3  s4  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as stage 2
Xd9p  d4c p3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xd10p s4  c4  d4c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xd11n s4  p2  d4d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2
Xd12n d4d p3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as stage 2

* ---- wire estimates
Cwoscg oscg vss 1f $ wire estimate
Cwp0 p0 vss 1f     $ wire estimate
.ends lq_pre16
