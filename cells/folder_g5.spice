* coarse folder g5, one quad at 0 mV
.subckt folder_g5 VINP VINN TAP6 OUTP OUTN AVDD VSS NBIAS PBIAS VCM
* pair tails 8 NU (200 uA at 27 C)

* quad at +0 mV
XQA1_z0 OUTN VINP ea_z0 VSS npn13G2 Nx=1 selft=0
XQA2_z0 OUTP TAP6 ea_z0 VSS npn13G2 Nx=1 selft=0
XQB1_z0 OUTN TAP6 eb_z0 VSS npn13G2 Nx=1 selft=0
XQB2_z0 OUTP VINN eb_z0 VSS npn13G2 Nx=1 selft=0
XTA_z0 ea_z0 NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XTB_z0 eb_z0 NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* sources 10 PU a side, about 13% over the mean collector current
XSP OUTP PBIAS AVDD AVDD sg13_lv_pmos w=10u l=0.5u ng=1 m=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XSN OUTN PBIAS AVDD AVDD sg13_lv_pmos w=10u l=0.5u ng=1 m=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* loads to VCM, 180 ohm
* At full overrange, with VINP at 1.575 V, one side takes both tails, and its collector
* must stay within 0.4 V of that base. At fast_hot -40 C a drop of 77 mV below its
* balanced level left 0.41 V, and 37 mV leaves 0.38 V.
* Near its threshold the correction takes g5 from the fine path, so g5 only has to be
* right away from it and the smaller swing costs no accuracy. The preamplifier base
* sits lower as well.
XRP OUTP VCM VSS rppd w=4u l=2.48u b=0
XRN OUTN VCM VSS rppd w=4u l=2.48u b=0

* estimated wiring
CwP OUTP VSS 15f
CwN OUTN VSS 15f
.ends folder_g5
