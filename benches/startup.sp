* pigeon-gray bias start-up under a 1 us and a 100 us AVDD ramp, against a copy powered from the start
.param ramp_start=1u

VFAST afast 0 PWL(0 0 {ramp_start} 0 {ramp_start+1u} {vdd})
VSLOW aslow 0 PWL(0 0 {ramp_start} 0 {ramp_start+100u} {vdd})
VREF aref 0 {vdd}

.subckt loaded AVDD NOUT POUT
XB AVDD 0 NBIAS PBIAS VCM CMREF bias
* the ladder tap that VCM follows
VCMREF CMREF 0 1.35
* tail and source replicas, one unit each
XMN NOUT NBIAS 0 0 sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMP POUT PBIAS AVDD AVDD sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* gate lines of the converter's tails and sources, and the folders' excess into VCM
CNB NBIAS 0 5p
CPB PBIAS AVDD 10p
CVCM VCM 0 2p
RVCM AVDD VCM 1k
.ends

XFAST afast nfast pfast loaded
XSLOW aslow nslow pslow loaded
XREF aref nref pref loaded
VNFAST nfast 0 0.6
VNSLOW nslow 0 0.6
VNREF nref 0 0.6
VPFAST pfast 0 1.3
VPSLOW pslow 0 1.3
VPREF pref 0 1.3

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save i(vnfast) i(vnslow) i(vnref) i(vpfast) i(vpslow) i(vpref)
tran 20n 121u 0 100n
wrdata startup.txt i(vnfast) i(vnslow) i(vnref) i(vpfast) i(vpslow) i(vpref)
.endc
.end
