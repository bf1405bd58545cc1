* range folder, quads at -400 and +400 mV
.subckt folder_oor VINP VINN TAP2 TAP10 OUTP OUTN AVDD VSS NBIAS PBIAS VCM
* pair tails 3 NU (75 uA at 27 C)

* quad at -400 mV
XQA1_m4 OUTN VINP ea_m4 VSS npn13G2 Nx=1 selft=0
XQA2_m4 OUTP TAP2 ea_m4 VSS npn13G2 Nx=1 selft=0
XQB1_m4 OUTN TAP10 eb_m4 VSS npn13G2 Nx=1 selft=0
XQB2_m4 OUTP VINN eb_m4 VSS npn13G2 Nx=1 selft=0
XTA_m4 ea_m4 NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XTB_m4 eb_m4 NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* quad at +400 mV
XQA1_p4 OUTP VINP ea_p4 VSS npn13G2 Nx=1 selft=0
XQA2_p4 OUTN TAP10 ea_p4 VSS npn13G2 Nx=1 selft=0
XQB1_p4 OUTP TAP2 eb_p4 VSS npn13G2 Nx=1 selft=0
XQB2_p4 OUTN VINN eb_p4 VSS npn13G2 Nx=1 selft=0
XTA_p4 ea_p4 NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XTB_p4 eb_p4 NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* offset current, one quad's worth, into OUTP
* The offset current runs through an HBT on TAP10 rather than straight into the
* output. Its tail then sits at the mean drain voltage of the alternating quad
* tails, so the NU output conductance cancels at every crossing.
XQC OUTP TAP10 ec VSS npn13G2 Nx=2 selft=0
XTC ec NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* sources 11 PU a side, about 11% over the mean collector current
XSP OUTP PBIAS AVDD AVDD sg13_lv_pmos w=10u l=0.5u ng=1 m=11 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XSN OUTN PBIAS AVDD AVDD sg13_lv_pmos w=10u l=0.5u ng=1 m=11 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* loads to VCM, 420 ohm
* The flag only has to be right a few codes away from its threshold, and a smaller swing
* keeps its preamplifier out of saturation at 85 C with DVDD at 1.14 V.
XRP OUTP VCM VSS rppd w=4u l=6.2u b=0
XRN OUTN VCM VSS rppd w=4u l=6.2u b=0

* estimated wiring
CwP OUTP VSS 15f
CwN OUTN VSS 15f
.ends folder_oor
