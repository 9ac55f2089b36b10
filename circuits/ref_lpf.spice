* Reference low-pass
.subckt ref_lpf in out vss
* 900 ohm drops 0.9 mV at tt and 2.5 mV at ss_hot with the post-amplifier's base current, which the trim takes out
xr1 in out vss rppd w=2u l=6.6u
* Four 4.1 pF plates give 16.4 pF, 15 ns at tt and under 19 ns at wcs
xc1 out vss cap_cmim w=52u l=52u
xc2 out vss cap_cmim w=52u l=52u
xc3 out vss cap_cmim w=52u l=52u
xc4 out vss cap_cmim w=52u l=52u
.ends ref_lpf
