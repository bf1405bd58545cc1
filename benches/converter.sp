* pigeon-gray converter, 400 MS/s, fin = 13/128 fs, correction co-simulated
.include $ROOT/cells/frontend.spice
.include $ROOT/cells/converter.spice

.param fs=400e6 cycles=13 period={1/fs} fin={cycles/128*fs} amplitude=0.396 vcm=1.35
.param edge=30e-12 first={2*period}
* Stop time and step follow the rate, so that fs and cycles can be set with --at.
* 140.8 periods (352 ns at 400 MS/s) hold 139 clock edges, and the measurement needs 136.
.csparam stop_time={140.8*period} max_step={period/50}

* supplies and ladder references
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VREFP refp 0 1.65
VREFN refn 0 1.05

.include $ROOT/benches/converter_shared.sp

.options method=gear reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vinp) v(vinn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(flag) v(avdd) v(dvdd) v(refp) v(refn) i(vavdd) i(vdvdd) i(vrefp) i(vrefn) v(xadc.xfe.qp) v(xadc.xfe.qn) v(xadc.xfe.ip) v(xadc.xfe.in)
* XSPICE bridges lower trtol to 1 for the whole circuit, and 7 gave the same codes in a third less time
set xtrtol=7
tran 10p $&stop_time 0 $&max_step
wrdata converter.txt v(clk) v(vinp) v(vinn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(flag) v(avdd) v(dvdd) v(refp) v(refn) i(vavdd) i(vdvdd) i(vrefp) i(vrefn) v(xadc.xfe.qp) v(xadc.xfe.qn) v(xadc.xfe.ip) v(xadc.xfe.in)
.endc
.end
