* pigeon-gray common-mode loops: closed-loop response of the Q and I fold level and of VCM to their references
.include $ROOT/cells/bias.spice
.include $ROOT/cells/ladder.spice
.include $ROOT/cells/fold_cm.spice

VAVDD avdd 0 {vdd}
VREFP refp 0 1.65
VREFN refn 0 1.05
VIN cm 0 1.35
RSP cm vinp 50
RSN cm vinn 50

* Each loop gets its own reference here, at the level that VCM and TAP4 hold in the
* converter, so that each closed-loop response shows that loop alone.
VREFF fold_ref 0 DC 1.25 AC 1
VREFV vcm_ref 0 DC 1.25 AC 1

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

.options method=gear reltol=1e-4
.control
op
let fold_level_error_mv = (v(xcm.s) - v(fold_ref)) * 1e3
let vcm_error_mv = (v(vcm) - v(vcm_ref)) * 1e3
print fold_level_error_mv vcm_error_mv

* fold loop alone
alter @vrefv[acmag] = 0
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

echo "fold_peaking_db = $fold_peaking"
echo "fold_bandwidth_mhz = $fold_bandwidth"
print vcm_peaking_db vcm_bandwidth_mhz
.endc
.end
