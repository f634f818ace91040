# Quadrature after trim under mismatch missed at ss

The quad bench at ss with I at 600 MHz and its ten fixed-seed samples ended above 3 degrees in 10
of 20 samples (6.647 degrees at worst, 45 % input, code 63).

Two causes. lq_obuf's one-finger first stage skewed I against IB and Q against QB by up to 4
degrees under mismatch, which no trim code removes. And the code that quadrature needs spread by
4.7 codes (one sigma) under mismatch, mostly from lq_duty's small input buffer, sense inverters and
starvers, while at ss the nominal code already sat 7 codes above mid-scale: X0a's weak nfet, which
centred ck at tt, let the centre drift by 10 codes from ss to ff. With 45 % input the samples ran
out of the trim at code 63.

lq_obuf's first stage is now four fingers. In lq_duty X0a's nfet is at 0.55 of its pfet, which
keeps the centre within a code over tt, ss and ff, ten fixed bank units at A set that centre, and
X0a to X4 are 1.5 to 2 times wider. The spread at ss falls to 2.9 to 4.9 codes and the worst
sample to 2.738 degrees (doc/attempts/quad-mismatch-corners.md, attempt 5). At ss samples still
reach codes 0 and 63, the trim's ends.
