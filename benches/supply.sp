* pigeon-gray converter, 400 MS/s, fin = 13/128 fs, with 20 mVpp on AVDD and 100 mV steps on DVDD
.include $ROOT/cells/frontend.spice
.include $ROOT/cells/converter.spice

.param fs=400e6 period={1/fs} fin={13/128*fs} amplitude=0.396 vcm=1.35
.param edge=30e-12 first={2*period}

* supplies and ladder references
VAVDD avdd 0 DC {vdd} SIN({vdd} 0.01 {15/128*fs} 0 0 0)
* measure.supply writes the DVDD steps, from a fixed seed, over this source.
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
tran 10p 352n 0 50p
wrdata converter.txt v(clk) v(vinp) v(vinn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(flag) v(avdd) v(dvdd) v(refp) v(refn) i(vavdd) i(vdvdd) i(vrefp) i(vrefn) v(xadc.xfe.qp) v(xadc.xfe.qn) v(xadc.xfe.ip) v(xadc.xfe.in)
.endc
.end
