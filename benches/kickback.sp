* pigeon-gray fine comparator decisions at 400 MS/s on a slow differential input ramp
.include $ROOT/cells/frontend.spice
.include $ROOT/cells/converter.spice

.param fs=400e6 period={1/fs} edge=30e-12 first={2*period}

* supplies and ladder references
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VREFP refp 0 1.65
VREFN refn 0 1.05

* differential input around 1.35 V, 50 ohm each side
* measure.kickback replaces this source with the ramps of each run.
VDIFF vd 0 PWL(0 0 1n 0)
VCM cm 0 1.35
ESP sp cm vd 0 0.5
ESN sn cm vd 0 -0.5
RSP sp vinp 50
RSN sn vinn 50

* clock, 30 ps edges through 50 ohm
VCK ck 0 PULSE(0 {dvdd} {first} {edge} {edge} {period/2-edge} {period})
RCK ck clk 50

XADC vinp vinn refp refn clk avdd dvdd 0
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 converter

.options method=gear reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
tran 10p 20n 0 50p
wrdata ramp.txt v(clk) v(vd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
echo kickback_done
.endc
.end
