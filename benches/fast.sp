* pigeon-gray converter, 600 MS/s, fin = 61/128 fs, correction co-simulated
.include $ROOT/cells/frontend.spice
.include $ROOT/cells/converter.spice

.param fs=600e6 period={1/fs} fin={61/128*fs} amplitude=0.396 vcm=1.35
.param edge=30e-12 first={2*period}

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
tran 10p 236n 0 33p
wrdata converter.txt v(clk) v(vinp) v(vinn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(flag) v(avdd) v(dvdd) v(refp) v(refn) i(vavdd) i(vdvdd) i(vrefp) i(vrefn) v(xadc.xfe.qp) v(xadc.xfe.qn) v(xadc.xfe.ip) v(xadc.xfe.in)
.endc
.end
