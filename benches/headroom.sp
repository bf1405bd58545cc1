* pigeon-gray operating points over the input range, own rails and split rails
.include $ROOT/cells/frontend.spice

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

* 1 Tohm shunts on every node help the operating points at the cold corner
.options method=gear rshunt=1e12

* The front ends alone: the latches hold no HBT and no tail, and their set-reset
* stages make the operating point hard to find.
XADC vinp vinn refp refn avdd dvdd 0
+ ap0 an0 ap1 an1 ap2 an2 ap3 an3 ap4 an4 ap5 an5 ap6 an6 ap7 an7 ap8 an8 ap9 an9 ap10 an10
+ ap11 an11 ap12 an12 ap13 an13 ap14 an14 ap15 an15 ap16 an16 ap17 an17 ap18 an18 ap19 an19 ap20 an20 frontend
XSPLIT vinp vinn refp refn avdd dsplit 0
+ bp0 bn0 bp1 bn1 bp2 bn2 bp3 bn3 bp4 bn4 bp5 bn5 bp6 bn6 bp7 bn7 bp8 bn8 bp9 bn9 bp10 bn10
+ bp11 bn11 bp12 bn12 bp13 bn13 bp14 bn14 bp15 bn15 bp16 bn16 bp17 bn17 bp18 bn18 bp19 bn19 bp20 bn20 frontend
.end
