* I folder, quads at even hundreds of mV
.subckt folder_i VINP VINN TAP0 TAP2 TAP4 TAP6 TAP8 TAP10 TAP12 OUTP OUTN AVDD VSS NBIAS PBIAS VCM
* selft=0 on every HBT: with mismatch drawn, the kit's self-heating network returns a NaN
* temperature and no operating point. At 0.3 mW and 11 K/mW a device warms by 3 K at most.
* Every HBT is four separate Nx=1 instances: the kit draws area mismatch per
* instance, so copies made with m= or Nx would not average it.
* pair tails 7 NU (175 uA at 27 C)

* quad at -600 mV, dummy
XQA1_m6a OUTP VINP ea_m6 VSS npn13G2 Nx=1 selft=0
XQA1_m6b OUTP VINP ea_m6 VSS npn13G2 Nx=1 selft=0
XQA1_m6c OUTP VINP ea_m6 VSS npn13G2 Nx=1 selft=0
XQA1_m6d OUTP VINP ea_m6 VSS npn13G2 Nx=1 selft=0
XQA2_m6a OUTN TAP0 ea_m6 VSS npn13G2 Nx=1 selft=0
XQA2_m6b OUTN TAP0 ea_m6 VSS npn13G2 Nx=1 selft=0
XQA2_m6c OUTN TAP0 ea_m6 VSS npn13G2 Nx=1 selft=0
XQA2_m6d OUTN TAP0 ea_m6 VSS npn13G2 Nx=1 selft=0
XQB1_m6a OUTP TAP12 eb_m6 VSS npn13G2 Nx=1 selft=0
XQB1_m6b OUTP TAP12 eb_m6 VSS npn13G2 Nx=1 selft=0
XQB1_m6c OUTP TAP12 eb_m6 VSS npn13G2 Nx=1 selft=0
XQB1_m6d OUTP TAP12 eb_m6 VSS npn13G2 Nx=1 selft=0
XQB2_m6a OUTN VINN eb_m6 VSS npn13G2 Nx=1 selft=0
XQB2_m6b OUTN VINN eb_m6 VSS npn13G2 Nx=1 selft=0
XQB2_m6c OUTN VINN eb_m6 VSS npn13G2 Nx=1 selft=0
XQB2_m6d OUTN VINN eb_m6 VSS npn13G2 Nx=1 selft=0
XTA_m6 ea_m6 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XTB_m6 eb_m6 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* quad at -400 mV
XQA1_m4a OUTN VINP ea_m4 VSS npn13G2 Nx=1 selft=0
XQA1_m4b OUTN VINP ea_m4 VSS npn13G2 Nx=1 selft=0
XQA1_m4c OUTN VINP ea_m4 VSS npn13G2 Nx=1 selft=0
XQA1_m4d OUTN VINP ea_m4 VSS npn13G2 Nx=1 selft=0
XQA2_m4a OUTP TAP2 ea_m4 VSS npn13G2 Nx=1 selft=0
XQA2_m4b OUTP TAP2 ea_m4 VSS npn13G2 Nx=1 selft=0
XQA2_m4c OUTP TAP2 ea_m4 VSS npn13G2 Nx=1 selft=0
XQA2_m4d OUTP TAP2 ea_m4 VSS npn13G2 Nx=1 selft=0
XQB1_m4a OUTN TAP10 eb_m4 VSS npn13G2 Nx=1 selft=0
XQB1_m4b OUTN TAP10 eb_m4 VSS npn13G2 Nx=1 selft=0
XQB1_m4c OUTN TAP10 eb_m4 VSS npn13G2 Nx=1 selft=0
XQB1_m4d OUTN TAP10 eb_m4 VSS npn13G2 Nx=1 selft=0
XQB2_m4a OUTP VINN eb_m4 VSS npn13G2 Nx=1 selft=0
XQB2_m4b OUTP VINN eb_m4 VSS npn13G2 Nx=1 selft=0
XQB2_m4c OUTP VINN eb_m4 VSS npn13G2 Nx=1 selft=0
XQB2_m4d OUTP VINN eb_m4 VSS npn13G2 Nx=1 selft=0
XTA_m4 ea_m4 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XTB_m4 eb_m4 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* quad at -200 mV
XQA1_m2a OUTP VINP ea_m2 VSS npn13G2 Nx=1 selft=0
XQA1_m2b OUTP VINP ea_m2 VSS npn13G2 Nx=1 selft=0
XQA1_m2c OUTP VINP ea_m2 VSS npn13G2 Nx=1 selft=0
XQA1_m2d OUTP VINP ea_m2 VSS npn13G2 Nx=1 selft=0
XQA2_m2a OUTN TAP4 ea_m2 VSS npn13G2 Nx=1 selft=0
XQA2_m2b OUTN TAP4 ea_m2 VSS npn13G2 Nx=1 selft=0
XQA2_m2c OUTN TAP4 ea_m2 VSS npn13G2 Nx=1 selft=0
XQA2_m2d OUTN TAP4 ea_m2 VSS npn13G2 Nx=1 selft=0
XQB1_m2a OUTP TAP8 eb_m2 VSS npn13G2 Nx=1 selft=0
XQB1_m2b OUTP TAP8 eb_m2 VSS npn13G2 Nx=1 selft=0
XQB1_m2c OUTP TAP8 eb_m2 VSS npn13G2 Nx=1 selft=0
XQB1_m2d OUTP TAP8 eb_m2 VSS npn13G2 Nx=1 selft=0
XQB2_m2a OUTN VINN eb_m2 VSS npn13G2 Nx=1 selft=0
XQB2_m2b OUTN VINN eb_m2 VSS npn13G2 Nx=1 selft=0
XQB2_m2c OUTN VINN eb_m2 VSS npn13G2 Nx=1 selft=0
XQB2_m2d OUTN VINN eb_m2 VSS npn13G2 Nx=1 selft=0
XTA_m2 ea_m2 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XTB_m2 eb_m2 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* quad at +0 mV
XQA1_z0a OUTN VINP ea_z0 VSS npn13G2 Nx=1 selft=0
XQA1_z0b OUTN VINP ea_z0 VSS npn13G2 Nx=1 selft=0
XQA1_z0c OUTN VINP ea_z0 VSS npn13G2 Nx=1 selft=0
XQA1_z0d OUTN VINP ea_z0 VSS npn13G2 Nx=1 selft=0
XQA2_z0a OUTP TAP6 ea_z0 VSS npn13G2 Nx=1 selft=0
XQA2_z0b OUTP TAP6 ea_z0 VSS npn13G2 Nx=1 selft=0
XQA2_z0c OUTP TAP6 ea_z0 VSS npn13G2 Nx=1 selft=0
XQA2_z0d OUTP TAP6 ea_z0 VSS npn13G2 Nx=1 selft=0
XQB1_z0a OUTN TAP6 eb_z0 VSS npn13G2 Nx=1 selft=0
XQB1_z0b OUTN TAP6 eb_z0 VSS npn13G2 Nx=1 selft=0
XQB1_z0c OUTN TAP6 eb_z0 VSS npn13G2 Nx=1 selft=0
XQB1_z0d OUTN TAP6 eb_z0 VSS npn13G2 Nx=1 selft=0
XQB2_z0a OUTP VINN eb_z0 VSS npn13G2 Nx=1 selft=0
XQB2_z0b OUTP VINN eb_z0 VSS npn13G2 Nx=1 selft=0
XQB2_z0c OUTP VINN eb_z0 VSS npn13G2 Nx=1 selft=0
XQB2_z0d OUTP VINN eb_z0 VSS npn13G2 Nx=1 selft=0
XTA_z0 ea_z0 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XTB_z0 eb_z0 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* quad at +200 mV
XQA1_p2a OUTP VINP ea_p2 VSS npn13G2 Nx=1 selft=0
XQA1_p2b OUTP VINP ea_p2 VSS npn13G2 Nx=1 selft=0
XQA1_p2c OUTP VINP ea_p2 VSS npn13G2 Nx=1 selft=0
XQA1_p2d OUTP VINP ea_p2 VSS npn13G2 Nx=1 selft=0
XQA2_p2a OUTN TAP8 ea_p2 VSS npn13G2 Nx=1 selft=0
XQA2_p2b OUTN TAP8 ea_p2 VSS npn13G2 Nx=1 selft=0
XQA2_p2c OUTN TAP8 ea_p2 VSS npn13G2 Nx=1 selft=0
XQA2_p2d OUTN TAP8 ea_p2 VSS npn13G2 Nx=1 selft=0
XQB1_p2a OUTP TAP4 eb_p2 VSS npn13G2 Nx=1 selft=0
XQB1_p2b OUTP TAP4 eb_p2 VSS npn13G2 Nx=1 selft=0
XQB1_p2c OUTP TAP4 eb_p2 VSS npn13G2 Nx=1 selft=0
XQB1_p2d OUTP TAP4 eb_p2 VSS npn13G2 Nx=1 selft=0
XQB2_p2a OUTN VINN eb_p2 VSS npn13G2 Nx=1 selft=0
XQB2_p2b OUTN VINN eb_p2 VSS npn13G2 Nx=1 selft=0
XQB2_p2c OUTN VINN eb_p2 VSS npn13G2 Nx=1 selft=0
XQB2_p2d OUTN VINN eb_p2 VSS npn13G2 Nx=1 selft=0
XTA_p2 ea_p2 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XTB_p2 eb_p2 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* quad at +400 mV
XQA1_p4a OUTN VINP ea_p4 VSS npn13G2 Nx=1 selft=0
XQA1_p4b OUTN VINP ea_p4 VSS npn13G2 Nx=1 selft=0
XQA1_p4c OUTN VINP ea_p4 VSS npn13G2 Nx=1 selft=0
XQA1_p4d OUTN VINP ea_p4 VSS npn13G2 Nx=1 selft=0
XQA2_p4a OUTP TAP10 ea_p4 VSS npn13G2 Nx=1 selft=0
XQA2_p4b OUTP TAP10 ea_p4 VSS npn13G2 Nx=1 selft=0
XQA2_p4c OUTP TAP10 ea_p4 VSS npn13G2 Nx=1 selft=0
XQA2_p4d OUTP TAP10 ea_p4 VSS npn13G2 Nx=1 selft=0
XQB1_p4a OUTN TAP2 eb_p4 VSS npn13G2 Nx=1 selft=0
XQB1_p4b OUTN TAP2 eb_p4 VSS npn13G2 Nx=1 selft=0
XQB1_p4c OUTN TAP2 eb_p4 VSS npn13G2 Nx=1 selft=0
XQB1_p4d OUTN TAP2 eb_p4 VSS npn13G2 Nx=1 selft=0
XQB2_p4a OUTP VINN eb_p4 VSS npn13G2 Nx=1 selft=0
XQB2_p4b OUTP VINN eb_p4 VSS npn13G2 Nx=1 selft=0
XQB2_p4c OUTP VINN eb_p4 VSS npn13G2 Nx=1 selft=0
XQB2_p4d OUTP VINN eb_p4 VSS npn13G2 Nx=1 selft=0
XTA_p4 ea_p4 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XTB_p4 eb_p4 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* quad at +600 mV, dummy
XQA1_p6a OUTP VINP ea_p6 VSS npn13G2 Nx=1 selft=0
XQA1_p6b OUTP VINP ea_p6 VSS npn13G2 Nx=1 selft=0
XQA1_p6c OUTP VINP ea_p6 VSS npn13G2 Nx=1 selft=0
XQA1_p6d OUTP VINP ea_p6 VSS npn13G2 Nx=1 selft=0
XQA2_p6a OUTN TAP12 ea_p6 VSS npn13G2 Nx=1 selft=0
XQA2_p6b OUTN TAP12 ea_p6 VSS npn13G2 Nx=1 selft=0
XQA2_p6c OUTN TAP12 ea_p6 VSS npn13G2 Nx=1 selft=0
XQA2_p6d OUTN TAP12 ea_p6 VSS npn13G2 Nx=1 selft=0
XQB1_p6a OUTP TAP0 eb_p6 VSS npn13G2 Nx=1 selft=0
XQB1_p6b OUTP TAP0 eb_p6 VSS npn13G2 Nx=1 selft=0
XQB1_p6c OUTP TAP0 eb_p6 VSS npn13G2 Nx=1 selft=0
XQB1_p6d OUTP TAP0 eb_p6 VSS npn13G2 Nx=1 selft=0
XQB2_p6a OUTN VINN eb_p6 VSS npn13G2 Nx=1 selft=0
XQB2_p6b OUTN VINN eb_p6 VSS npn13G2 Nx=1 selft=0
XQB2_p6c OUTN VINN eb_p6 VSS npn13G2 Nx=1 selft=0
XQB2_p6d OUTN VINN eb_p6 VSS npn13G2 Nx=1 selft=0
XTA_p6 ea_p6 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XTB_p6 eb_p6 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* tail slope compensation
* The quad tails gain current with drain voltage, and with an odd number of
* quads this leaves an error of -Vd/2 times one pair's tail conductance at
* each crossing (4 mV at +-400 mV). XQK1 follows VINP while XQK2 sits at
* mid-ladder, so their 7 NU tails add the opposite term and no offset.
XQK1 OUTN VINP ek1 VSS npn13G2 Nx=4 selft=0
XQK2 OUTP TAP6 ek2 VSS npn13G2 Nx=4 selft=0
XTK1 ek1 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XTK2 ek2 NBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=7 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* sources 66 PU a side, about 9% over the mean collector current
XSP OUTP PBIAS AVDD AVDD sg13_lv_pmos w=20u l=0.5u ng=2 m=33 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XSN OUTN PBIAS AVDD AVDD sg13_lv_pmos w=20u l=0.5u ng=2 m=33 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* loads to VCM, 1.2 kohm
XRP OUTP VCM VSS rppd w=2u l=9.03u b=0
XRN OUTN VCM VSS rppd w=2u l=9.03u b=0

* estimated wiring
CwP OUTP VSS 30f
CwN OUTN VSS 30f
.ends folder_i
