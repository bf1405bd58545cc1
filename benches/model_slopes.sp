* pigeon-gray block run for the model: comparator delays at two input slopes
.include $ROOT/cells/frontend.spice
.include $ROOT/cells/converter.spice

.param slow=25e6 fast=100e6 peak=0.44 hold=2n start=3n
.param t1={start+(peak+5m)/slow} t2={t1+hold} t3={t2+2*peak/slow} t4={t3+hold}
.param t5={t4+2*peak/fast} t6={t5+hold} t7={t6+2*peak/fast}

VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VREFP refp 0 1.65
VREFN refn 0 1.05

* ramps up and down at 25 and 100 mV/ns, from 0.4 LSB below midscale where no threshold lies
VDIFF vd 0 PWL(0 -5m {start} -5m {t1} {peak} {t2} {peak} {t3} {-peak} {t4} {-peak} {t5} {peak} {t6} {peak} {t7} {-peak})
VCM cm 0 1.35
ESP sp cm vd 0 0.5
ESN sn cm vd 0 -0.5
RSP sp vinp 50
RSN sn vinn 50

* clock held low, so the latches load the preamplifiers as they do between decisions
VCK clk 0 0
XADC vinp vinn refp refn clk avdd dvdd 0
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 converter

.options method=gear reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
save v(vinp) v(vinn) v(xadc.pre_p0) v(xadc.pre_n0) v(xadc.pre_p1) v(xadc.pre_n1) v(xadc.pre_p2) v(xadc.pre_n2) v(xadc.pre_p3) v(xadc.pre_n3) v(xadc.pre_p4) v(xadc.pre_n4) v(xadc.pre_p5) v(xadc.pre_n5) v(xadc.pre_p6) v(xadc.pre_n6) v(xadc.pre_p7) v(xadc.pre_n7) v(xadc.pre_p8) v(xadc.pre_n8) v(xadc.pre_p9) v(xadc.pre_n9) v(xadc.pre_p10) v(xadc.pre_n10) v(xadc.pre_p11) v(xadc.pre_n11) v(xadc.pre_p12) v(xadc.pre_n12) v(xadc.pre_p13) v(xadc.pre_n13) v(xadc.pre_p14) v(xadc.pre_n14) v(xadc.pre_p15) v(xadc.pre_n15) v(xadc.pre_p16) v(xadc.pre_n16) v(xadc.pre_p17) v(xadc.pre_n17) v(xadc.pre_p18) v(xadc.pre_n18) v(xadc.pre_p19) v(xadc.pre_n19) v(xadc.pre_p20) v(xadc.pre_n20)
tran 5p 81n 0 20p
wrdata slopes.txt v(vinp) v(vinn) v(xadc.pre_p0) v(xadc.pre_n0) v(xadc.pre_p1) v(xadc.pre_n1) v(xadc.pre_p2) v(xadc.pre_n2) v(xadc.pre_p3) v(xadc.pre_n3) v(xadc.pre_p4) v(xadc.pre_n4) v(xadc.pre_p5) v(xadc.pre_n5) v(xadc.pre_p6) v(xadc.pre_n6) v(xadc.pre_p7) v(xadc.pre_n7) v(xadc.pre_p8) v(xadc.pre_n8) v(xadc.pre_p9) v(xadc.pre_n9) v(xadc.pre_p10) v(xadc.pre_n10) v(xadc.pre_p11) v(xadc.pre_n11) v(xadc.pre_p12) v(xadc.pre_n12) v(xadc.pre_p13) v(xadc.pre_n13) v(xadc.pre_p14) v(xadc.pre_n14) v(xadc.pre_p15) v(xadc.pre_n15) v(xadc.pre_p16) v(xadc.pre_n16) v(xadc.pre_p17) v(xadc.pre_n17) v(xadc.pre_p18) v(xadc.pre_n18) v(xadc.pre_p19) v(xadc.pre_n19) v(xadc.pre_p20) v(xadc.pre_n20)
.endc
.end
