# lq_duty: trim range short at ss, trim near saturation

- Symptom: duty bench at ss with the ramp current at m=24 printed range_pct = 6.47 (< 7);
  the quad bench at ss, 600 MHz, 45 % input ended at trim code 62 of 63.
- Cause: the step (varactor charge over a fixed ramp current) is 9 % smaller at ss than at
  tt (0.222 vs 0.244 %), and at ss the code needed for 45 % input also carries about 6 codes
  of offset (duty 49.4 % at code 32 and 6.8 ps of ck/ckb skew).
- Fix: ramp current m=22 (step 0.24 % ss, 0.27 % tt, 0.30 % ff; range 7.3 % ss). Quad bench
  at ss, 600 MHz, 45 %: trim code 60, quad_err_deg 0.91. The ss skew is still open.
