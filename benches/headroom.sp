* pigeon-gray operating points over the input range
.include $ROOT/cells/frontend.spice

.param vcm=1.35

* AVDD of the corner; the front end draws nothing from DVDD, whose value the split
* pairings' rows set, so those rows differ from the corner's in nothing
VAVDD avdd 0 {vdd}
VREFP refp 0 1.65
VREFN refn 0 1.05

* differential input, 50 ohm each side
VDIFF vd 0 0
VCM cm 0 {vcm}
ESP sp cm vd 0 0.5
ESN sn cm vd 0 -0.5
RSP sp vinp 50
RSN sn vinn 50

* 1 Tohm shunts on every node help the operating points at the cold corner
.options method=gear rshunt=1e12

* The front end alone: the latches hold no HBT and no tail, and their set-reset
* stages make the operating point hard to find.
XADC vinp vinn refp refn avdd 0
+ ap0 an0 ap1 an1 ap2 an2 ap3 an3 ap4 an4 ap5 an5 ap6 an6 ap7 an7 ap8 an8 ap9 an9 ap10 an10
+ ap11 an11 ap12 an12 ap13 an13 ap14 an14 ap15 an15 ap16 an16 ap17 an17 ap18 an18 ap19 an19 ap20 an20 frontend
.end
