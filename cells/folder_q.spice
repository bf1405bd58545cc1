* Q folder, quads at odd hundreds of mV
.subckt folder_q VINP VINN TAP1 TAP3 TAP5 TAP7 TAP9 TAP11 OUTP OUTN AVDD VSS NBIAS PBIAS VCM
* selft=0 on every HBT: with mismatch drawn, the kit's self-heating network returns a NaN
* temperature and no operating point. At 0.3 mW and 11 K/mW a device warms by 3 K at most.
* Every HBT is four separate Nx=1 instances: the kit draws area mismatch per
* instance, so copies made with m= or Nx would not average it.
* pair tails 7 NU (175 uA at 27 C)

* quad at -500 mV, dummy
XQA1_m5a OUTP VINP ea_m5 VSS npn13G2 Nx=1 selft=0
XQA1_m5b OUTP VINP ea_m5 VSS npn13G2 Nx=1 selft=0
XQA1_m5c OUTP VINP ea_m5 VSS npn13G2 Nx=1 selft=0
XQA1_m5d OUTP VINP ea_m5 VSS npn13G2 Nx=1 selft=0
XQA2_m5a OUTN TAP1 ea_m5 VSS npn13G2 Nx=1 selft=0
XQA2_m5b OUTN TAP1 ea_m5 VSS npn13G2 Nx=1 selft=0
XQA2_m5c OUTN TAP1 ea_m5 VSS npn13G2 Nx=1 selft=0
XQA2_m5d OUTN TAP1 ea_m5 VSS npn13G2 Nx=1 selft=0
XQB1_m5a OUTP TAP11 eb_m5 VSS npn13G2 Nx=1 selft=0
XQB1_m5b OUTP TAP11 eb_m5 VSS npn13G2 Nx=1 selft=0
XQB1_m5c OUTP TAP11 eb_m5 VSS npn13G2 Nx=1 selft=0
XQB1_m5d OUTP TAP11 eb_m5 VSS npn13G2 Nx=1 selft=0
XQB2_m5a OUTN VINN eb_m5 VSS npn13G2 Nx=1 selft=0
XQB2_m5b OUTN VINN eb_m5 VSS npn13G2 Nx=1 selft=0
XQB2_m5c OUTN VINN eb_m5 VSS npn13G2 Nx=1 selft=0
XQB2_m5d OUTN VINN eb_m5 VSS npn13G2 Nx=1 selft=0
XTA_m5 ea_m5 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XTB_m5 eb_m5 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* quad at -300 mV
XQA1_m3a OUTN VINP ea_m3 VSS npn13G2 Nx=1 selft=0
XQA1_m3b OUTN VINP ea_m3 VSS npn13G2 Nx=1 selft=0
XQA1_m3c OUTN VINP ea_m3 VSS npn13G2 Nx=1 selft=0
XQA1_m3d OUTN VINP ea_m3 VSS npn13G2 Nx=1 selft=0
XQA2_m3a OUTP TAP3 ea_m3 VSS npn13G2 Nx=1 selft=0
XQA2_m3b OUTP TAP3 ea_m3 VSS npn13G2 Nx=1 selft=0
XQA2_m3c OUTP TAP3 ea_m3 VSS npn13G2 Nx=1 selft=0
XQA2_m3d OUTP TAP3 ea_m3 VSS npn13G2 Nx=1 selft=0
XQB1_m3a OUTN TAP9 eb_m3 VSS npn13G2 Nx=1 selft=0
XQB1_m3b OUTN TAP9 eb_m3 VSS npn13G2 Nx=1 selft=0
XQB1_m3c OUTN TAP9 eb_m3 VSS npn13G2 Nx=1 selft=0
XQB1_m3d OUTN TAP9 eb_m3 VSS npn13G2 Nx=1 selft=0
XQB2_m3a OUTP VINN eb_m3 VSS npn13G2 Nx=1 selft=0
XQB2_m3b OUTP VINN eb_m3 VSS npn13G2 Nx=1 selft=0
XQB2_m3c OUTP VINN eb_m3 VSS npn13G2 Nx=1 selft=0
XQB2_m3d OUTP VINN eb_m3 VSS npn13G2 Nx=1 selft=0
XTA_m3 ea_m3 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XTB_m3 eb_m3 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* quad at -100 mV
XQA1_m1a OUTP VINP ea_m1 VSS npn13G2 Nx=1 selft=0
XQA1_m1b OUTP VINP ea_m1 VSS npn13G2 Nx=1 selft=0
XQA1_m1c OUTP VINP ea_m1 VSS npn13G2 Nx=1 selft=0
XQA1_m1d OUTP VINP ea_m1 VSS npn13G2 Nx=1 selft=0
XQA2_m1a OUTN TAP5 ea_m1 VSS npn13G2 Nx=1 selft=0
XQA2_m1b OUTN TAP5 ea_m1 VSS npn13G2 Nx=1 selft=0
XQA2_m1c OUTN TAP5 ea_m1 VSS npn13G2 Nx=1 selft=0
XQA2_m1d OUTN TAP5 ea_m1 VSS npn13G2 Nx=1 selft=0
XQB1_m1a OUTP TAP7 eb_m1 VSS npn13G2 Nx=1 selft=0
XQB1_m1b OUTP TAP7 eb_m1 VSS npn13G2 Nx=1 selft=0
XQB1_m1c OUTP TAP7 eb_m1 VSS npn13G2 Nx=1 selft=0
XQB1_m1d OUTP TAP7 eb_m1 VSS npn13G2 Nx=1 selft=0
XQB2_m1a OUTN VINN eb_m1 VSS npn13G2 Nx=1 selft=0
XQB2_m1b OUTN VINN eb_m1 VSS npn13G2 Nx=1 selft=0
XQB2_m1c OUTN VINN eb_m1 VSS npn13G2 Nx=1 selft=0
XQB2_m1d OUTN VINN eb_m1 VSS npn13G2 Nx=1 selft=0
XTA_m1 ea_m1 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XTB_m1 eb_m1 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* quad at +100 mV
XQA1_p1a OUTN VINP ea_p1 VSS npn13G2 Nx=1 selft=0
XQA1_p1b OUTN VINP ea_p1 VSS npn13G2 Nx=1 selft=0
XQA1_p1c OUTN VINP ea_p1 VSS npn13G2 Nx=1 selft=0
XQA1_p1d OUTN VINP ea_p1 VSS npn13G2 Nx=1 selft=0
XQA2_p1a OUTP TAP7 ea_p1 VSS npn13G2 Nx=1 selft=0
XQA2_p1b OUTP TAP7 ea_p1 VSS npn13G2 Nx=1 selft=0
XQA2_p1c OUTP TAP7 ea_p1 VSS npn13G2 Nx=1 selft=0
XQA2_p1d OUTP TAP7 ea_p1 VSS npn13G2 Nx=1 selft=0
XQB1_p1a OUTN TAP5 eb_p1 VSS npn13G2 Nx=1 selft=0
XQB1_p1b OUTN TAP5 eb_p1 VSS npn13G2 Nx=1 selft=0
XQB1_p1c OUTN TAP5 eb_p1 VSS npn13G2 Nx=1 selft=0
XQB1_p1d OUTN TAP5 eb_p1 VSS npn13G2 Nx=1 selft=0
XQB2_p1a OUTP VINN eb_p1 VSS npn13G2 Nx=1 selft=0
XQB2_p1b OUTP VINN eb_p1 VSS npn13G2 Nx=1 selft=0
XQB2_p1c OUTP VINN eb_p1 VSS npn13G2 Nx=1 selft=0
XQB2_p1d OUTP VINN eb_p1 VSS npn13G2 Nx=1 selft=0
XTA_p1 ea_p1 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XTB_p1 eb_p1 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* quad at +300 mV
XQA1_p3a OUTP VINP ea_p3 VSS npn13G2 Nx=1 selft=0
XQA1_p3b OUTP VINP ea_p3 VSS npn13G2 Nx=1 selft=0
XQA1_p3c OUTP VINP ea_p3 VSS npn13G2 Nx=1 selft=0
XQA1_p3d OUTP VINP ea_p3 VSS npn13G2 Nx=1 selft=0
XQA2_p3a OUTN TAP9 ea_p3 VSS npn13G2 Nx=1 selft=0
XQA2_p3b OUTN TAP9 ea_p3 VSS npn13G2 Nx=1 selft=0
XQA2_p3c OUTN TAP9 ea_p3 VSS npn13G2 Nx=1 selft=0
XQA2_p3d OUTN TAP9 ea_p3 VSS npn13G2 Nx=1 selft=0
XQB1_p3a OUTP TAP3 eb_p3 VSS npn13G2 Nx=1 selft=0
XQB1_p3b OUTP TAP3 eb_p3 VSS npn13G2 Nx=1 selft=0
XQB1_p3c OUTP TAP3 eb_p3 VSS npn13G2 Nx=1 selft=0
XQB1_p3d OUTP TAP3 eb_p3 VSS npn13G2 Nx=1 selft=0
XQB2_p3a OUTN VINN eb_p3 VSS npn13G2 Nx=1 selft=0
XQB2_p3b OUTN VINN eb_p3 VSS npn13G2 Nx=1 selft=0
XQB2_p3c OUTN VINN eb_p3 VSS npn13G2 Nx=1 selft=0
XQB2_p3d OUTN VINN eb_p3 VSS npn13G2 Nx=1 selft=0
XTA_p3 ea_p3 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XTB_p3 eb_p3 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* quad at +500 mV, dummy
XQA1_p5a OUTN VINP ea_p5 VSS npn13G2 Nx=1 selft=0
XQA1_p5b OUTN VINP ea_p5 VSS npn13G2 Nx=1 selft=0
XQA1_p5c OUTN VINP ea_p5 VSS npn13G2 Nx=1 selft=0
XQA1_p5d OUTN VINP ea_p5 VSS npn13G2 Nx=1 selft=0
XQA2_p5a OUTP TAP11 ea_p5 VSS npn13G2 Nx=1 selft=0
XQA2_p5b OUTP TAP11 ea_p5 VSS npn13G2 Nx=1 selft=0
XQA2_p5c OUTP TAP11 ea_p5 VSS npn13G2 Nx=1 selft=0
XQA2_p5d OUTP TAP11 ea_p5 VSS npn13G2 Nx=1 selft=0
XQB1_p5a OUTN TAP1 eb_p5 VSS npn13G2 Nx=1 selft=0
XQB1_p5b OUTN TAP1 eb_p5 VSS npn13G2 Nx=1 selft=0
XQB1_p5c OUTN TAP1 eb_p5 VSS npn13G2 Nx=1 selft=0
XQB1_p5d OUTN TAP1 eb_p5 VSS npn13G2 Nx=1 selft=0
XQB2_p5a OUTP VINN eb_p5 VSS npn13G2 Nx=1 selft=0
XQB2_p5b OUTP VINN eb_p5 VSS npn13G2 Nx=1 selft=0
XQB2_p5c OUTP VINN eb_p5 VSS npn13G2 Nx=1 selft=0
XQB2_p5d OUTP VINN eb_p5 VSS npn13G2 Nx=1 selft=0
XTA_p5 ea_p5 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XTB_p5 eb_p5 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* offset current, one quad's worth, into OUTN
* The offset current runs through an HBT on TAP9 rather than straight into the
* output. Its tail then sits at the mean drain voltage of the alternating quad
* tails, so the NU output conductance cancels at every crossing.
XQC OUTN TAP9 ec VSS npn13G2 Nx=8 selft=0
XTC ec NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=14 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* sources 58 PU a side, about 8% over the mean collector current
XSP OUTP PBIAS AVDD AVDD sg13_lv_pmos w=20u l=0.5u ng=2 m=29 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XSN OUTN PBIAS AVDD AVDD sg13_lv_pmos w=20u l=0.5u ng=2 m=29 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* loads to VCM, 1.2 kohm
XRP OUTP VCM VSS rppd w=2u l=9.03u b=0
XRN OUTN VCM VSS rppd w=2u l=9.03u b=0

* estimated wiring
CwP OUTP VSS 30f
CwN OUTN VSS 30f
.ends folder_q
