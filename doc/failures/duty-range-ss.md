# lq_duty: trim range short at ss, trim near saturation

The duty bench at ss with the ramp current at m=24 printed range_pct = 6.47, under 7, and the quad
bench at ss (600 MHz, 45 % input) ended at trim code 62 of 63.

The step, the varactor charge over a fixed ramp current, is 9 % smaller at ss than at tt (0.222
against 0.244 %). At ss the code needed for 45 % input also carries about 6 codes of offset (duty
49.4 % at code 32, and 6.8 ps of skew between ck and ckb).

The ramp current is now m=22, which gives a step of 0.24 % at ss, 0.27 % at tt and 0.30 % at ff,
and a range of 7.3 % at ss. The quad bench at ss (600 MHz, 45 %) ends at trim code 60 with
quad_err_deg 0.91. The skew at ss is still open.
