* pigeon-gray comparator thresholds from a DC sweep, and the comparator noise estimate
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/converter.spice

VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VREFP refp 0 1.65
VREFN refn 0 1.05

* differential input around 1.35 V, 50 ohm each side
VDIFF vd 0 DC 0 AC 1
VCM cm 0 1.35
ESP sp cm vd 0 0.5
ESN sn cm vd 0 -0.5
RSP sp vinp 50
RSN sn vinn 50

* latches held in reset
VCK clk 0 0

XADC vinp vinn refp refn clk avdd dvdd 0
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 converter

* tight tolerance, because the thresholds are read from small differences, and 1 Tohm
* shunts on every node, without which the operating point with mismatch at slow_cold fails
.options method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames

* two sweeps out from a balanced input, because the operating point of a large input may not converge
dc vdiff 0 0.46 2m
let vd = v(vd)
let d0 = v(xadc.pre_p0) - v(xadc.pre_n0)
let d1 = v(xadc.pre_p1) - v(xadc.pre_n1)
let d2 = v(xadc.pre_p2) - v(xadc.pre_n2)
let d3 = v(xadc.pre_p3) - v(xadc.pre_n3)
let d4 = v(xadc.pre_p4) - v(xadc.pre_n4)
let d5 = v(xadc.pre_p5) - v(xadc.pre_n5)
let d6 = v(xadc.pre_p6) - v(xadc.pre_n6)
let d7 = v(xadc.pre_p7) - v(xadc.pre_n7)
let d8 = v(xadc.pre_p8) - v(xadc.pre_n8)
let d9 = v(xadc.pre_p9) - v(xadc.pre_n9)
let d10 = v(xadc.pre_p10) - v(xadc.pre_n10)
let d11 = v(xadc.pre_p11) - v(xadc.pre_n11)
let d12 = v(xadc.pre_p12) - v(xadc.pre_n12)
let d13 = v(xadc.pre_p13) - v(xadc.pre_n13)
let d14 = v(xadc.pre_p14) - v(xadc.pre_n14)
let d15 = v(xadc.pre_p15) - v(xadc.pre_n15)
let d16 = v(xadc.pre_p16) - v(xadc.pre_n16)
let d17 = v(xadc.pre_p17) - v(xadc.pre_n17)
let d18 = v(xadc.pre_p18) - v(xadc.pre_n18)
let d19 = v(xadc.pre_p19) - v(xadc.pre_n19)
let d20 = v(xadc.pre_p20) - v(xadc.pre_n20)
let fold_q = v(xadc.qp) - v(xadc.qn)
let fold_i = v(xadc.ip) - v(xadc.in)
wrdata thresholds_up.txt vd fold_q fold_i d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20
dc vdiff 0 -0.46 -2m
let vd = v(vd)
let d0 = v(xadc.pre_p0) - v(xadc.pre_n0)
let d1 = v(xadc.pre_p1) - v(xadc.pre_n1)
let d2 = v(xadc.pre_p2) - v(xadc.pre_n2)
let d3 = v(xadc.pre_p3) - v(xadc.pre_n3)
let d4 = v(xadc.pre_p4) - v(xadc.pre_n4)
let d5 = v(xadc.pre_p5) - v(xadc.pre_n5)
let d6 = v(xadc.pre_p6) - v(xadc.pre_n6)
let d7 = v(xadc.pre_p7) - v(xadc.pre_n7)
let d8 = v(xadc.pre_p8) - v(xadc.pre_n8)
let d9 = v(xadc.pre_p9) - v(xadc.pre_n9)
let d10 = v(xadc.pre_p10) - v(xadc.pre_n10)
let d11 = v(xadc.pre_p11) - v(xadc.pre_n11)
let d12 = v(xadc.pre_p12) - v(xadc.pre_n12)
let d13 = v(xadc.pre_p13) - v(xadc.pre_n13)
let d14 = v(xadc.pre_p14) - v(xadc.pre_n14)
let d15 = v(xadc.pre_p15) - v(xadc.pre_n15)
let d16 = v(xadc.pre_p16) - v(xadc.pre_n16)
let d17 = v(xadc.pre_p17) - v(xadc.pre_n17)
let d18 = v(xadc.pre_p18) - v(xadc.pre_n18)
let d19 = v(xadc.pre_p19) - v(xadc.pre_n19)
let d20 = v(xadc.pre_p20) - v(xadc.pre_n20)
let fold_q = v(xadc.qp) - v(xadc.qn)
let fold_i = v(xadc.ip) - v(xadc.in)
wrdata thresholds_down.txt vd fold_q fold_i d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20

* noise of the comparator that makes the midscale transition, at its crossing
noise v(xadc.pre_p8, xadc.pre_n8) vdiff dec 20 1meg 20g
print onoise_total > noise.txt
.endc
.end
