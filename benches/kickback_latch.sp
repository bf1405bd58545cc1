* pigeon-gray fine comparator decision delay, 1 mV at the latch input, alternating every period

.param period=2.5n edge=30p first={2*period}
* 0.16 mV at the preamplifier input gives 1.0 mV at the latch input at slow_cold
.param vin=0.16m

VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* bias cell with the VCM load of the folders
XBIAS avdd 0 nbias pbias vcm vcmref bias
VCMREF vcmref 0 1.35
IVCM avdd vcm 0.75m

* both input pairs at the ring common mode, sign flipped every period
VCM cm 0 1.35
VDIFF vd 0 PULSE({vin} {-vin} {first+period/2} 20p 20p {period-20p} {2*period})
ESP inp cm vd 0 0.5
ESN inn cm vd 0 -0.5

VCK ck 0 PULSE(0 {dvdd} {first} {edge} {edge} {period/2-edge} {period})
RCK ck clk 50

* the preamplifiers' load node and its loop, as in the front end
XPCM vpl vcm pb avdd 0 nbias preamp_cm
XP inp inn inp inn prep pren avdd vpl 0 nbias pb preamp
XL prep pren clk outp outn dvdd 0 latch

.options method=gear reltol=1e-4
.tran 2p {first+6*period} 0 10p

* decisions at the fourth and fifth edges, each against the previous one
.meas tran input_down_mv FIND par('(v(prep)-v(pren))*1e3') AT={first+3*period}
.meas tran input_up_mv FIND par('(v(prep)-v(pren))*1e3') AT={first+4*period}
.meas tran delay_down TRIG v(clk) VAL={dvdd/2} RISE=4 TARG v(outp) VAL={dvdd/2} FALL=1 TD={first+3*period}
.meas tran delay_up TRIG v(clk) VAL={dvdd/2} RISE=5 TARG v(outp) VAL={dvdd/2} RISE=1 TD={first+4*period}
.meas tran decision_delay_ps PARAM='max(delay_up, delay_down)*1e12'
.end
