# loop: the preset was 0.16 V off at ss, and lock came too late

On the clean-clone run of 10:24 UTC the ss loop read 80.5 ps over the last 20 cycles (limit 50),
with the preset vctl at 0.952 V and lock at 1.114 V. It settled within 50 ps only at 1.18 us.

The preset search timed the ring over its cycles 4 to 14 after ring_en, 3 to 12 ns into the run,
where the ring still runs fast while its bias nodes settle. At ss, code 57 and vctl 1.114 V it read
1207.7 MHz over those cycles and 1197.6 to 1199.0 MHz from 13 ns to 100 ns (a scratch run of the
preset deck for 120 ns). The interpolated control was then 0.16 V low, a frequency error of about
1 % that the loop had to pull in at ss's lower gain.

The preset search now measures 10 cycles starting 30 ns after ring_en (`T_SETTLE` in
benches/loopdeck.py). At ss it then chose code 58 at 0.866 V instead of code 57 at 0.952 V.
