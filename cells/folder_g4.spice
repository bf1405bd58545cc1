* coarse folder g4, quads at -200 and +200 mV
.subckt folder_g4 VINP VINN TAP4 TAP8 OUTP OUTN AVDD VSS NBIAS PBIAS VCM
* pair tails 3 NU (75 uA at 27 C)

* quad at -200 mV
XQA1_m2 OUTN VINP ea_m2 VSS npn13G2 Nx=1 selft=0
XQA2_m2 OUTP TAP4 ea_m2 VSS npn13G2 Nx=1 selft=0
XQB1_m2 OUTN TAP8 eb_m2 VSS npn13G2 Nx=1 selft=0
XQB2_m2 OUTP VINN eb_m2 VSS npn13G2 Nx=1 selft=0
XTA_m2 ea_m2 NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XTB_m2 eb_m2 NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* quad at +200 mV
XQA1_p2 OUTP VINP ea_p2 VSS npn13G2 Nx=1 selft=0
XQA2_p2 OUTN TAP8 ea_p2 VSS npn13G2 Nx=1 selft=0
XQB1_p2 OUTP TAP4 eb_p2 VSS npn13G2 Nx=1 selft=0
XQB2_p2 OUTN VINN eb_p2 VSS npn13G2 Nx=1 selft=0
XTA_p2 ea_p2 NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XTB_p2 eb_p2 NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* offset current, one quad's worth, into OUTP
* The offset current runs through an HBT on TAP8 rather than straight into the
* output. Its tail then sits at the mean drain voltage of the alternating quad
* tails, so the NU output conductance cancels at every crossing.
XQC OUTP TAP8 ec VSS npn13G2 Nx=2 selft=0
XTC ec NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* sources 11 PU a side, about 11% over the mean collector current
XSP OUTP PBIAS AVDD AVDD sg13_lv_pmos w=10u l=0.5u ng=1 m=11 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XSN OUTN PBIAS AVDD AVDD sg13_lv_pmos w=10u l=0.5u ng=1 m=11 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* loads to VCM, 420 ohm
* Near its thresholds the correction takes g4 from the fine path, so g4 only has to be
* right away from them, and a smaller swing keeps its preamplifier out of saturation.
XRP OUTP VCM VSS rppd w=4u l=6.2u b=0
XRN OUTN VCM VSS rppd w=4u l=6.2u b=0

* estimated wiring
CwP OUTP VSS 15f
CwN OUTN VSS 15f
.ends folder_g4
