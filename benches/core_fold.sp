* pigeon-gray core: peak Q and I fold from a DC sweep of the core alone
.include $ROOT/cells/bias.spice
.include $ROOT/cells/ladder.spice
.include $ROOT/cells/fold_cm.spice

VAVDD avdd 0 {vdd}
VREFP refp 0 1.65
VREFN refn 0 1.05

* differential input around 1.35 V, 50 ohm each side
VDIFF vd 0 DC 0
VCMIN cm 0 1.35
ESP sp cm vd 0 0.5
ESN sn cm vd 0 -0.5
RSP sp vinp 50
RSN sn vinn 50

XBIAS avdd 0 nbias pbias vcm tap4 bias
XLAD refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 0 ladder
XCORE vinp vinn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 refn
+ qp qn ip in qpd qnd ipd ind ph1p ph2p ph3p ph5p ph6p ph7p ph1n ph2n ph3n ph5n ph6n ph7n
+ avdd 0 nbias pq vcm core

* the fold-level loop sets the gate of the Q and I sources, as in the front end
XCM qp qn ip in vcm pq avdd 0 nbias fold_cm

* comparator inputs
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

.options method=gear reltol=1e-4
.control
* two sweeps out from a balanced input, because the operating point of a large input may not converge
dc vdiff 0 0.4 2m
let fold_q = 1000 * vecmax(abs(v(qp) - v(qn)))
let fold_i = 1000 * vecmax(abs(v(ip) - v(in)))
set q_up = $&fold_q
set i_up = $&fold_i
dc vdiff 0 -0.4 -2m
let fold_q = 1000 * vecmax(abs(v(qp) - v(qn)))
let fold_i = 1000 * vecmax(abs(v(ip) - v(in)))
let q_peak = (fold_q gt $q_up) * fold_q + (fold_q le $q_up) * $q_up
let i_peak = (fold_i gt $i_up) * fold_i + (fold_i le $i_up) * $i_up
let peak = (q_peak lt i_peak) * q_peak + (q_peak ge i_peak) * i_peak
echo "fold_q_peak_mv = $&q_peak"
echo "fold_i_peak_mv = $&i_peak"
echo "fold_peak_mv = $&peak"
.endc
.end
