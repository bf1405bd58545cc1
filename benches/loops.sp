* pigeon-gray common-mode loops: closed-loop response of the Q and I fold level, of VCM and of the preamplifier load node to their references
.include $ROOT/cells/bias.spice
.include $ROOT/cells/ladder.spice
.include $ROOT/cells/fold_cm.spice
.include $ROOT/cells/preamp.spice
.include $ROOT/cells/preamp_cm.spice

VAVDD avdd 0 {vdd}
VREFP refp 0 1.65
VREFN refn 0 1.05
VIN cm 0 1.35
RSP cm vinp 50
RSN cm vinn 50

* Each loop gets its own reference here, at the level that VCM and TAP6 hold in the
* converter, so that each closed-loop response shows that loop alone.
VREFF fold_ref 0 DC 1.35 AC 1
VREFV vcm_ref 0 DC 1.35 AC 1
VREFL pl_ref 0 DC 1.35 AC 1

XBIAS avdd 0 nbias pbias vcm vcm_ref bias
XLAD refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 0 ladder
XCORE vinp vinn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 refn
+ qp qn ip in qpd qnd ipd ind ph1p ph2p ph3p ph5p ph6p ph7p ph1n ph2n ph3n ph5n ph6n ph7n
+ avdd 0 nbias pq vcm core
XCM qp qn ip in fold_ref pq avdd 0 nbias fold_cm

* comparator inputs and the coarse folders' load on VCM
CQP qp 0 40f
CQN qn 0 40f
CIP ip 0 40f
CIN in 0 40f
CQPD qpd 0 20f
CQND qnd 0 20f
CIPD ipd 0 20f
CIND ind 0 20f
CPH1P ph1p 0 20f
CPH2P ph2p 0 20f
CPH3P ph3p 0 20f
CPH5P ph5p 0 20f
CPH6P ph6p 0 20f
CPH7P ph7p 0 20f
CPH1N ph1n 0 20f
CPH2N ph2n 0 20f
CPH3N ph3n 0 20f
CPH5N ph5n 0 20f
CPH6N ph6n 0 20f
CPH7N ph7n 0 20f
IVCM avdd vcm 0.1m
CPQ pq avdd 1p

* the 21 preamplifiers at a balanced input, their loads on VPL and their bleeds on PB
VPIN pin 0 1.35
XP0 pin pin pin pin p0 n0 avdd vpl 0 nbias pb preamp
XP1 pin pin pin pin p1 n1 avdd vpl 0 nbias pb preamp
XP2 pin pin pin pin p2 n2 avdd vpl 0 nbias pb preamp
XP3 pin pin pin pin p3 n3 avdd vpl 0 nbias pb preamp
XP4 pin pin pin pin p4 n4 avdd vpl 0 nbias pb preamp
XP5 pin pin pin pin p5 n5 avdd vpl 0 nbias pb preamp
XP6 pin pin pin pin p6 n6 avdd vpl 0 nbias pb preamp
XP7 pin pin pin pin p7 n7 avdd vpl 0 nbias pb preamp
XP8 pin pin pin pin p8 n8 avdd vpl 0 nbias pb preamp
XP9 pin pin pin pin p9 n9 avdd vpl 0 nbias pb preamp
XP10 pin pin pin pin p10 n10 avdd vpl 0 nbias pb preamp
XP11 pin pin pin pin p11 n11 avdd vpl 0 nbias pb preamp
XP12 pin pin pin pin p12 n12 avdd vpl 0 nbias pb preamp
XP13 pin pin pin pin p13 n13 avdd vpl 0 nbias pb preamp
XP14 pin pin pin pin p14 n14 avdd vpl 0 nbias pb preamp
XP15 pin pin pin pin p15 n15 avdd vpl 0 nbias pb preamp
XP16 pin pin pin pin p16 n16 avdd vpl 0 nbias pb preamp
XP17 pin pin pin pin p17 n17 avdd vpl 0 nbias pb preamp
XP18 pin pin pin pin p18 n18 avdd vpl 0 nbias pb preamp
XP19 pin pin pin pin p19 n19 avdd vpl 0 nbias pb preamp
XP20 pin pin pin pin p20 n20 avdd vpl 0 nbias pb preamp
XPCM vpl pl_ref pb avdd 0 nbias preamp_cm

.options method=gear reltol=1e-4
.control
op
let fold_level_error_mv = (v(xcm.s) - v(fold_ref)) * 1e3
let vcm_error_mv = (v(vcm) - v(vcm_ref)) * 1e3
let preamp_level_error_mv = (v(vpl) - v(pl_ref)) * 1e3
print fold_level_error_mv vcm_error_mv preamp_level_error_mv

* fold loop alone
alter @vrefv[acmag] = 0
alter @vrefl[acmag] = 0
ac dec 40 1k 1g
let gain_db = db(v(xcm.s))
meas ac fold_bandwidth WHEN gain_db=-3 FALL=1
let fold_peaking_db = vecmax(gain_db) - gain_db[0]
let fold_bandwidth_mhz = fold_bandwidth / 1e6
set fold_peaking = "$&fold_peaking_db"
set fold_bandwidth = "$&fold_bandwidth_mhz"

* VCM loop alone
alter @vrefv[acmag] = 1
alter @vreff[acmag] = 0
ac dec 40 1k 1g
let gain_db = db(v(vcm))
meas ac vcm_bandwidth WHEN gain_db=-3 FALL=1
let vcm_peaking_db = vecmax(gain_db) - gain_db[0]
let vcm_bandwidth_mhz = vcm_bandwidth / 1e6
set vcm_peaking = "$&vcm_peaking_db"
set vcm_bandwidth = "$&vcm_bandwidth_mhz"

* preamplifier load loop alone
alter @vrefv[acmag] = 0
alter @vrefl[acmag] = 1
ac dec 40 1k 1g
let gain_db = db(v(vpl))
meas ac preamp_bandwidth WHEN gain_db=-3 FALL=1
let preamp_peaking_db = vecmax(gain_db) - gain_db[0]
let preamp_bandwidth_mhz = preamp_bandwidth / 1e6

echo "fold_peaking_db = $fold_peaking"
echo "fold_bandwidth_mhz = $fold_bandwidth"
echo "vcm_peaking_db = $vcm_peaking"
echo "vcm_bandwidth_mhz = $vcm_bandwidth"
print preamp_peaking_db preamp_bandwidth_mhz
.endc
.end
