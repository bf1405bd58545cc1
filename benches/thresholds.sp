* pigeon-gray comparator thresholds from a DC sweep, and the comparator noise estimate
.include $ROOT/cells/frontend.spice

VAVDD avdd 0 {vdd}
VREFP refp 0 1.65
VREFN refn 0 1.05

* differential input around 1.35 V, 50 ohm each side
VDIFF vd 0 DC 0 AC 1
VCM cm 0 1.35
ESP sp cm vd 0 0.5
ESN sn cm vd 0 -0.5
RSP sp vinp 50
RSN sn vinn 50

* The front end stops at the preamplifier outputs. With the latches in reset, their
* set-reset stages sit on a metastable point that the operating point with mismatch
* cannot leave, and the latches take no part in a DC threshold anyway.
XADC vinp vinn refp refn avdd 0
+ pre_p0 pre_n0 pre_p1 pre_n1 pre_p2 pre_n2 pre_p3 pre_n3 pre_p4 pre_n4 pre_p5 pre_n5 pre_p6 pre_n6 pre_p7 pre_n7 pre_p8 pre_n8 pre_p9 pre_n9 pre_p10 pre_n10
+ pre_p11 pre_n11 pre_p12 pre_n12 pre_p13 pre_n13 pre_p14 pre_n14 pre_p15 pre_n15 pre_p16 pre_n16 pre_p17 pre_n17 pre_p18 pre_n18 pre_p19 pre_n19 pre_p20 pre_n20 frontend

* tight tolerance, because the thresholds are read from small differences, and 1 Tohm
* shunts on every node, without which the operating point with mismatch at slow_cold fails
.options method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames

* two sweeps out from a balanced input, because the operating point of a large input may not converge
* 4 mV steps place every threshold within 0.001 LSB of a 2 mV sweep, at half the time
dc vdiff 0 0.46 4m
let vd = v(vd)
let fold_q = v(xadc.qp) - v(xadc.qn)
let fold_i = v(xadc.ip) - v(xadc.in)
wrdata thresholds_up.txt vd fold_q fold_i v(pre_p0) v(pre_n0) v(pre_p1) v(pre_n1) v(pre_p2) v(pre_n2) v(pre_p3) v(pre_n3) v(pre_p4) v(pre_n4) v(pre_p5) v(pre_n5) v(pre_p6) v(pre_n6) v(pre_p7) v(pre_n7) v(pre_p8) v(pre_n8) v(pre_p9) v(pre_n9) v(pre_p10) v(pre_n10) v(pre_p11) v(pre_n11) v(pre_p12) v(pre_n12) v(pre_p13) v(pre_n13) v(pre_p14) v(pre_n14) v(pre_p15) v(pre_n15) v(pre_p16) v(pre_n16) v(pre_p17) v(pre_n17) v(pre_p18) v(pre_n18) v(pre_p19) v(pre_n19) v(pre_p20) v(pre_n20)
dc vdiff 0 -0.46 -4m
let vd = v(vd)
let fold_q = v(xadc.qp) - v(xadc.qn)
let fold_i = v(xadc.ip) - v(xadc.in)
wrdata thresholds_down.txt vd fold_q fold_i v(pre_p0) v(pre_n0) v(pre_p1) v(pre_n1) v(pre_p2) v(pre_n2) v(pre_p3) v(pre_n3) v(pre_p4) v(pre_n4) v(pre_p5) v(pre_n5) v(pre_p6) v(pre_n6) v(pre_p7) v(pre_n7) v(pre_p8) v(pre_n8) v(pre_p9) v(pre_n9) v(pre_p10) v(pre_n10) v(pre_p11) v(pre_n11) v(pre_p12) v(pre_n12) v(pre_p13) v(pre_n13) v(pre_p14) v(pre_n14) v(pre_p15) v(pre_n15) v(pre_p16) v(pre_n16) v(pre_p17) v(pre_n17) v(pre_p18) v(pre_n18) v(pre_p19) v(pre_n19) v(pre_p20) v(pre_n20)

* noise of the comparator that makes the midscale transition, at its crossing
noise v(pre_p8, pre_n8) vdiff dec 20 1meg 20g
print onoise_total > noise.txt
.endc
.end
