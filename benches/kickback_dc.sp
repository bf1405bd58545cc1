* pigeon-gray fine comparator thresholds at DC, latches held in reset, for the kickback comparison
.include $ROOT/cells/frontend.spice
.include $ROOT/cells/converter.spice

VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VREFP refp 0 1.65
VREFN refn 0 1.05

* differential input around 1.35 V, 50 ohm each side
VDIFF vd 0 0
VCM cm 0 1.35
ESP sp cm vd 0 0.5
ESN sn cm vd 0 -0.5
RSP sp vinp 50
RSN sn vinn 50

VCK clk 0 0

XADC vinp vinn refp refn clk avdd dvdd 0
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 converter

* the same options as the thresholds bench
.options method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames

* two sweeps out from a balanced input, 0.02 LSB steps
save v(vd) v(xadc.pre_p0) v(xadc.pre_n0) v(xadc.pre_p1) v(xadc.pre_n1) v(xadc.pre_p2) v(xadc.pre_n2) v(xadc.pre_p3) v(xadc.pre_n3) v(xadc.pre_p4) v(xadc.pre_n4) v(xadc.pre_p5) v(xadc.pre_n5) v(xadc.pre_p6) v(xadc.pre_n6) v(xadc.pre_p7) v(xadc.pre_n7) v(xadc.pre_p8) v(xadc.pre_n8) v(xadc.pre_p9) v(xadc.pre_n9) v(xadc.pre_p10) v(xadc.pre_n10) v(xadc.pre_p11) v(xadc.pre_n11) v(xadc.pre_p12) v(xadc.pre_n12) v(xadc.pre_p13) v(xadc.pre_n13) v(xadc.pre_p14) v(xadc.pre_n14) v(xadc.pre_p15) v(xadc.pre_n15)
dc vdiff 0 0.125 0.25m
wrdata dc_up.txt v(vd) v(xadc.pre_p0) v(xadc.pre_n0) v(xadc.pre_p1) v(xadc.pre_n1) v(xadc.pre_p2) v(xadc.pre_n2) v(xadc.pre_p3) v(xadc.pre_n3) v(xadc.pre_p4) v(xadc.pre_n4) v(xadc.pre_p5) v(xadc.pre_n5) v(xadc.pre_p6) v(xadc.pre_n6) v(xadc.pre_p7) v(xadc.pre_n7) v(xadc.pre_p8) v(xadc.pre_n8) v(xadc.pre_p9) v(xadc.pre_n9) v(xadc.pre_p10) v(xadc.pre_n10) v(xadc.pre_p11) v(xadc.pre_n11) v(xadc.pre_p12) v(xadc.pre_n12) v(xadc.pre_p13) v(xadc.pre_n13) v(xadc.pre_p14) v(xadc.pre_n14) v(xadc.pre_p15) v(xadc.pre_n15)
dc vdiff 0 -0.125 -0.25m
wrdata dc_down.txt v(vd) v(xadc.pre_p0) v(xadc.pre_n0) v(xadc.pre_p1) v(xadc.pre_n1) v(xadc.pre_p2) v(xadc.pre_n2) v(xadc.pre_p3) v(xadc.pre_n3) v(xadc.pre_p4) v(xadc.pre_n4) v(xadc.pre_p5) v(xadc.pre_n5) v(xadc.pre_p6) v(xadc.pre_n6) v(xadc.pre_p7) v(xadc.pre_n7) v(xadc.pre_p8) v(xadc.pre_n8) v(xadc.pre_p9) v(xadc.pre_n9) v(xadc.pre_p10) v(xadc.pre_n10) v(xadc.pre_p11) v(xadc.pre_n11) v(xadc.pre_p12) v(xadc.pre_n12) v(xadc.pre_p13) v(xadc.pre_n13) v(xadc.pre_p14) v(xadc.pre_n14) v(xadc.pre_p15) v(xadc.pre_n15)
echo kickback_done
.endc
.end
