* pigeon-gray operating points over the input range, own rails and split rails
.include $ROOT/cells/frontend.spice
.include $ROOT/cells/converter.spice

.param vcm=1.35

* corner rails, and the same AVDD with DVDD at the other end of its range
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VDSPLIT dsplit 0 {2.4-dvdd}
VREFP refp 0 1.65
VREFN refn 0 1.05

* one differential input for both copies, 50 ohm each side
VDIFF vd 0 0
VCM cm 0 {vcm}
ESP sp cm vd 0 0.5
ESN sn cm vd 0 -0.5
RSP sp vinp 50
RSN sn vinn 50
VCK clk 0 0

* 1 Tohm shunts on every node help the operating points at the cold corner
.options method=gear rshunt=1e12

XADC vinp vinn refp refn clk avdd dvdd 0
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 converter
XSPLIT vinp vinn refp refn clk avdd dsplit 0
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 converter
.end
