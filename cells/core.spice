* folder-and-interpolator core: Q and I folders, interpolation ring and the Q and I delay resistors
.subckt core VINP VINN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 VREFN
+ QP QN IP IN QPD QND IPD IND PH1P PH2P PH3P PH5P PH6P PH7P PH1N PH2N PH3N PH5N PH6N PH7N
+ AVDD VSS NBIAS PBIAS VCM

XFQ VINP VINN TAP1 TAP3 TAP5 TAP7 TAP9 QP QN AVDD VSS NBIAS PBIAS VCM folder_q
XFI VINP VINN VREFN TAP2 TAP4 TAP6 TAP8 TAP10 IP IN AVDD VSS NBIAS PBIAS VCM folder_i
XRING QP QN IP IN PH1P PH2P PH3P PH5P PH6P PH7P PH1N PH2N PH3N PH5N PH6N PH7N VSS interpolator

* Q and I reach their preamplifiers ahead of the ring taps, whose RC adds up to 95 ps
* toward the middle of the ring at the steepest input slope (extracted core, slow_cold).
* The fine comparators therefore take Q and I through about 1.9 kohm into 80 fF of
* preamplifier inputs, which brings the Q and I taps level with the middle taps.
XDQP QP QPD VSS rppd w=1u l=7.1u b=0
XDQN QN QND VSS rppd w=1u l=7.1u b=0
XDIP IP IPD VSS rppd w=1u l=7.1u b=0
XDIN IN IND VSS rppd w=1u l=7.1u b=0
.ends core

* Q folder, quads at odd hundreds of mV
.subckt folder_q VINP VINN TAP1 TAP3 TAP5 TAP7 TAP9 OUTP OUTN AVDD VSS NBIAS PBIAS VCM
* Every HBT is eight separate Nx=1 instances: the kit draws area mismatch per
* instance, so copies made with m= or Nx would not average it. Four gave midscale
* errors of 0.43 LSB sigma at fast_hot, most of it from the HBTs.
* pair tails 9 NU (225 uA at 27 C)

* quad at -500 mV, dummy
* Both pairs compare VINP with TAP1, which switches exactly like a pair of TAP11 and
* VINN over any input, and keeps the TAP11 base 0.35 V above the output off it.
XQA1_m5a OUTP VINP ea_m5 VSS npn13G2 Nx=1 selft=0
XQA1_m5b OUTP VINP ea_m5 VSS npn13G2 Nx=1 selft=0
XQA1_m5c OUTP VINP ea_m5 VSS npn13G2 Nx=1 selft=0
XQA1_m5d OUTP VINP ea_m5 VSS npn13G2 Nx=1 selft=0
XQA1_m5e OUTP VINP ea_m5 VSS npn13G2 Nx=1 selft=0
XQA1_m5f OUTP VINP ea_m5 VSS npn13G2 Nx=1 selft=0
XQA1_m5g OUTP VINP ea_m5 VSS npn13G2 Nx=1 selft=0
XQA1_m5h OUTP VINP ea_m5 VSS npn13G2 Nx=1 selft=0
XQA2_m5a OUTN TAP1 ea_m5 VSS npn13G2 Nx=1 selft=0
XQA2_m5b OUTN TAP1 ea_m5 VSS npn13G2 Nx=1 selft=0
XQA2_m5c OUTN TAP1 ea_m5 VSS npn13G2 Nx=1 selft=0
XQA2_m5d OUTN TAP1 ea_m5 VSS npn13G2 Nx=1 selft=0
XQA2_m5e OUTN TAP1 ea_m5 VSS npn13G2 Nx=1 selft=0
XQA2_m5f OUTN TAP1 ea_m5 VSS npn13G2 Nx=1 selft=0
XQA2_m5g OUTN TAP1 ea_m5 VSS npn13G2 Nx=1 selft=0
XQA2_m5h OUTN TAP1 ea_m5 VSS npn13G2 Nx=1 selft=0
XQB1_m5a OUTP VINP eb_m5 VSS npn13G2 Nx=1 selft=0
XQB1_m5b OUTP VINP eb_m5 VSS npn13G2 Nx=1 selft=0
XQB1_m5c OUTP VINP eb_m5 VSS npn13G2 Nx=1 selft=0
XQB1_m5d OUTP VINP eb_m5 VSS npn13G2 Nx=1 selft=0
XQB1_m5e OUTP VINP eb_m5 VSS npn13G2 Nx=1 selft=0
XQB1_m5f OUTP VINP eb_m5 VSS npn13G2 Nx=1 selft=0
XQB1_m5g OUTP VINP eb_m5 VSS npn13G2 Nx=1 selft=0
XQB1_m5h OUTP VINP eb_m5 VSS npn13G2 Nx=1 selft=0
XQB2_m5a OUTN TAP1 eb_m5 VSS npn13G2 Nx=1 selft=0
XQB2_m5b OUTN TAP1 eb_m5 VSS npn13G2 Nx=1 selft=0
XQB2_m5c OUTN TAP1 eb_m5 VSS npn13G2 Nx=1 selft=0
XQB2_m5d OUTN TAP1 eb_m5 VSS npn13G2 Nx=1 selft=0
XQB2_m5e OUTN TAP1 eb_m5 VSS npn13G2 Nx=1 selft=0
XQB2_m5f OUTN TAP1 eb_m5 VSS npn13G2 Nx=1 selft=0
XQB2_m5g OUTN TAP1 eb_m5 VSS npn13G2 Nx=1 selft=0
XQB2_m5h OUTN TAP1 eb_m5 VSS npn13G2 Nx=1 selft=0
XTA_m5 ea_m5 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u
XTB_m5 eb_m5 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u

* quad at -300 mV
XQA1_m3a OUTN VINP ea_m3 VSS npn13G2 Nx=1 selft=0
XQA1_m3b OUTN VINP ea_m3 VSS npn13G2 Nx=1 selft=0
XQA1_m3c OUTN VINP ea_m3 VSS npn13G2 Nx=1 selft=0
XQA1_m3d OUTN VINP ea_m3 VSS npn13G2 Nx=1 selft=0
XQA1_m3e OUTN VINP ea_m3 VSS npn13G2 Nx=1 selft=0
XQA1_m3f OUTN VINP ea_m3 VSS npn13G2 Nx=1 selft=0
XQA1_m3g OUTN VINP ea_m3 VSS npn13G2 Nx=1 selft=0
XQA1_m3h OUTN VINP ea_m3 VSS npn13G2 Nx=1 selft=0
XQA2_m3a OUTP TAP3 ea_m3 VSS npn13G2 Nx=1 selft=0
XQA2_m3b OUTP TAP3 ea_m3 VSS npn13G2 Nx=1 selft=0
XQA2_m3c OUTP TAP3 ea_m3 VSS npn13G2 Nx=1 selft=0
XQA2_m3d OUTP TAP3 ea_m3 VSS npn13G2 Nx=1 selft=0
XQA2_m3e OUTP TAP3 ea_m3 VSS npn13G2 Nx=1 selft=0
XQA2_m3f OUTP TAP3 ea_m3 VSS npn13G2 Nx=1 selft=0
XQA2_m3g OUTP TAP3 ea_m3 VSS npn13G2 Nx=1 selft=0
XQA2_m3h OUTP TAP3 ea_m3 VSS npn13G2 Nx=1 selft=0
XQB1_m3a OUTN TAP9 eb_m3 VSS npn13G2 Nx=1 selft=0
XQB1_m3b OUTN TAP9 eb_m3 VSS npn13G2 Nx=1 selft=0
XQB1_m3c OUTN TAP9 eb_m3 VSS npn13G2 Nx=1 selft=0
XQB1_m3d OUTN TAP9 eb_m3 VSS npn13G2 Nx=1 selft=0
XQB1_m3e OUTN TAP9 eb_m3 VSS npn13G2 Nx=1 selft=0
XQB1_m3f OUTN TAP9 eb_m3 VSS npn13G2 Nx=1 selft=0
XQB1_m3g OUTN TAP9 eb_m3 VSS npn13G2 Nx=1 selft=0
XQB1_m3h OUTN TAP9 eb_m3 VSS npn13G2 Nx=1 selft=0
XQB2_m3a OUTP VINN eb_m3 VSS npn13G2 Nx=1 selft=0
XQB2_m3b OUTP VINN eb_m3 VSS npn13G2 Nx=1 selft=0
XQB2_m3c OUTP VINN eb_m3 VSS npn13G2 Nx=1 selft=0
XQB2_m3d OUTP VINN eb_m3 VSS npn13G2 Nx=1 selft=0
XQB2_m3e OUTP VINN eb_m3 VSS npn13G2 Nx=1 selft=0
XQB2_m3f OUTP VINN eb_m3 VSS npn13G2 Nx=1 selft=0
XQB2_m3g OUTP VINN eb_m3 VSS npn13G2 Nx=1 selft=0
XQB2_m3h OUTP VINN eb_m3 VSS npn13G2 Nx=1 selft=0
XTA_m3 ea_m3 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u
XTB_m3 eb_m3 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u

* quad at -100 mV
XQA1_m1a OUTP VINP ea_m1 VSS npn13G2 Nx=1 selft=0
XQA1_m1b OUTP VINP ea_m1 VSS npn13G2 Nx=1 selft=0
XQA1_m1c OUTP VINP ea_m1 VSS npn13G2 Nx=1 selft=0
XQA1_m1d OUTP VINP ea_m1 VSS npn13G2 Nx=1 selft=0
XQA1_m1e OUTP VINP ea_m1 VSS npn13G2 Nx=1 selft=0
XQA1_m1f OUTP VINP ea_m1 VSS npn13G2 Nx=1 selft=0
XQA1_m1g OUTP VINP ea_m1 VSS npn13G2 Nx=1 selft=0
XQA1_m1h OUTP VINP ea_m1 VSS npn13G2 Nx=1 selft=0
XQA2_m1a OUTN TAP5 ea_m1 VSS npn13G2 Nx=1 selft=0
XQA2_m1b OUTN TAP5 ea_m1 VSS npn13G2 Nx=1 selft=0
XQA2_m1c OUTN TAP5 ea_m1 VSS npn13G2 Nx=1 selft=0
XQA2_m1d OUTN TAP5 ea_m1 VSS npn13G2 Nx=1 selft=0
XQA2_m1e OUTN TAP5 ea_m1 VSS npn13G2 Nx=1 selft=0
XQA2_m1f OUTN TAP5 ea_m1 VSS npn13G2 Nx=1 selft=0
XQA2_m1g OUTN TAP5 ea_m1 VSS npn13G2 Nx=1 selft=0
XQA2_m1h OUTN TAP5 ea_m1 VSS npn13G2 Nx=1 selft=0
XQB1_m1a OUTP TAP7 eb_m1 VSS npn13G2 Nx=1 selft=0
XQB1_m1b OUTP TAP7 eb_m1 VSS npn13G2 Nx=1 selft=0
XQB1_m1c OUTP TAP7 eb_m1 VSS npn13G2 Nx=1 selft=0
XQB1_m1d OUTP TAP7 eb_m1 VSS npn13G2 Nx=1 selft=0
XQB1_m1e OUTP TAP7 eb_m1 VSS npn13G2 Nx=1 selft=0
XQB1_m1f OUTP TAP7 eb_m1 VSS npn13G2 Nx=1 selft=0
XQB1_m1g OUTP TAP7 eb_m1 VSS npn13G2 Nx=1 selft=0
XQB1_m1h OUTP TAP7 eb_m1 VSS npn13G2 Nx=1 selft=0
XQB2_m1a OUTN VINN eb_m1 VSS npn13G2 Nx=1 selft=0
XQB2_m1b OUTN VINN eb_m1 VSS npn13G2 Nx=1 selft=0
XQB2_m1c OUTN VINN eb_m1 VSS npn13G2 Nx=1 selft=0
XQB2_m1d OUTN VINN eb_m1 VSS npn13G2 Nx=1 selft=0
XQB2_m1e OUTN VINN eb_m1 VSS npn13G2 Nx=1 selft=0
XQB2_m1f OUTN VINN eb_m1 VSS npn13G2 Nx=1 selft=0
XQB2_m1g OUTN VINN eb_m1 VSS npn13G2 Nx=1 selft=0
XQB2_m1h OUTN VINN eb_m1 VSS npn13G2 Nx=1 selft=0
XTA_m1 ea_m1 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u
XTB_m1 eb_m1 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u

* quad at +100 mV
XQA1_p1a OUTN VINP ea_p1 VSS npn13G2 Nx=1 selft=0
XQA1_p1b OUTN VINP ea_p1 VSS npn13G2 Nx=1 selft=0
XQA1_p1c OUTN VINP ea_p1 VSS npn13G2 Nx=1 selft=0
XQA1_p1d OUTN VINP ea_p1 VSS npn13G2 Nx=1 selft=0
XQA1_p1e OUTN VINP ea_p1 VSS npn13G2 Nx=1 selft=0
XQA1_p1f OUTN VINP ea_p1 VSS npn13G2 Nx=1 selft=0
XQA1_p1g OUTN VINP ea_p1 VSS npn13G2 Nx=1 selft=0
XQA1_p1h OUTN VINP ea_p1 VSS npn13G2 Nx=1 selft=0
XQA2_p1a OUTP TAP7 ea_p1 VSS npn13G2 Nx=1 selft=0
XQA2_p1b OUTP TAP7 ea_p1 VSS npn13G2 Nx=1 selft=0
XQA2_p1c OUTP TAP7 ea_p1 VSS npn13G2 Nx=1 selft=0
XQA2_p1d OUTP TAP7 ea_p1 VSS npn13G2 Nx=1 selft=0
XQA2_p1e OUTP TAP7 ea_p1 VSS npn13G2 Nx=1 selft=0
XQA2_p1f OUTP TAP7 ea_p1 VSS npn13G2 Nx=1 selft=0
XQA2_p1g OUTP TAP7 ea_p1 VSS npn13G2 Nx=1 selft=0
XQA2_p1h OUTP TAP7 ea_p1 VSS npn13G2 Nx=1 selft=0
XQB1_p1a OUTN TAP5 eb_p1 VSS npn13G2 Nx=1 selft=0
XQB1_p1b OUTN TAP5 eb_p1 VSS npn13G2 Nx=1 selft=0
XQB1_p1c OUTN TAP5 eb_p1 VSS npn13G2 Nx=1 selft=0
XQB1_p1d OUTN TAP5 eb_p1 VSS npn13G2 Nx=1 selft=0
XQB1_p1e OUTN TAP5 eb_p1 VSS npn13G2 Nx=1 selft=0
XQB1_p1f OUTN TAP5 eb_p1 VSS npn13G2 Nx=1 selft=0
XQB1_p1g OUTN TAP5 eb_p1 VSS npn13G2 Nx=1 selft=0
XQB1_p1h OUTN TAP5 eb_p1 VSS npn13G2 Nx=1 selft=0
XQB2_p1a OUTP VINN eb_p1 VSS npn13G2 Nx=1 selft=0
XQB2_p1b OUTP VINN eb_p1 VSS npn13G2 Nx=1 selft=0
XQB2_p1c OUTP VINN eb_p1 VSS npn13G2 Nx=1 selft=0
XQB2_p1d OUTP VINN eb_p1 VSS npn13G2 Nx=1 selft=0
XQB2_p1e OUTP VINN eb_p1 VSS npn13G2 Nx=1 selft=0
XQB2_p1f OUTP VINN eb_p1 VSS npn13G2 Nx=1 selft=0
XQB2_p1g OUTP VINN eb_p1 VSS npn13G2 Nx=1 selft=0
XQB2_p1h OUTP VINN eb_p1 VSS npn13G2 Nx=1 selft=0
XTA_p1 ea_p1 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u
XTB_p1 eb_p1 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u

* quad at +300 mV
XQA1_p3a OUTP VINP ea_p3 VSS npn13G2 Nx=1 selft=0
XQA1_p3b OUTP VINP ea_p3 VSS npn13G2 Nx=1 selft=0
XQA1_p3c OUTP VINP ea_p3 VSS npn13G2 Nx=1 selft=0
XQA1_p3d OUTP VINP ea_p3 VSS npn13G2 Nx=1 selft=0
XQA1_p3e OUTP VINP ea_p3 VSS npn13G2 Nx=1 selft=0
XQA1_p3f OUTP VINP ea_p3 VSS npn13G2 Nx=1 selft=0
XQA1_p3g OUTP VINP ea_p3 VSS npn13G2 Nx=1 selft=0
XQA1_p3h OUTP VINP ea_p3 VSS npn13G2 Nx=1 selft=0
XQA2_p3a OUTN TAP9 ea_p3 VSS npn13G2 Nx=1 selft=0
XQA2_p3b OUTN TAP9 ea_p3 VSS npn13G2 Nx=1 selft=0
XQA2_p3c OUTN TAP9 ea_p3 VSS npn13G2 Nx=1 selft=0
XQA2_p3d OUTN TAP9 ea_p3 VSS npn13G2 Nx=1 selft=0
XQA2_p3e OUTN TAP9 ea_p3 VSS npn13G2 Nx=1 selft=0
XQA2_p3f OUTN TAP9 ea_p3 VSS npn13G2 Nx=1 selft=0
XQA2_p3g OUTN TAP9 ea_p3 VSS npn13G2 Nx=1 selft=0
XQA2_p3h OUTN TAP9 ea_p3 VSS npn13G2 Nx=1 selft=0
XQB1_p3a OUTP TAP3 eb_p3 VSS npn13G2 Nx=1 selft=0
XQB1_p3b OUTP TAP3 eb_p3 VSS npn13G2 Nx=1 selft=0
XQB1_p3c OUTP TAP3 eb_p3 VSS npn13G2 Nx=1 selft=0
XQB1_p3d OUTP TAP3 eb_p3 VSS npn13G2 Nx=1 selft=0
XQB1_p3e OUTP TAP3 eb_p3 VSS npn13G2 Nx=1 selft=0
XQB1_p3f OUTP TAP3 eb_p3 VSS npn13G2 Nx=1 selft=0
XQB1_p3g OUTP TAP3 eb_p3 VSS npn13G2 Nx=1 selft=0
XQB1_p3h OUTP TAP3 eb_p3 VSS npn13G2 Nx=1 selft=0
XQB2_p3a OUTN VINN eb_p3 VSS npn13G2 Nx=1 selft=0
XQB2_p3b OUTN VINN eb_p3 VSS npn13G2 Nx=1 selft=0
XQB2_p3c OUTN VINN eb_p3 VSS npn13G2 Nx=1 selft=0
XQB2_p3d OUTN VINN eb_p3 VSS npn13G2 Nx=1 selft=0
XQB2_p3e OUTN VINN eb_p3 VSS npn13G2 Nx=1 selft=0
XQB2_p3f OUTN VINN eb_p3 VSS npn13G2 Nx=1 selft=0
XQB2_p3g OUTN VINN eb_p3 VSS npn13G2 Nx=1 selft=0
XQB2_p3h OUTN VINN eb_p3 VSS npn13G2 Nx=1 selft=0
XTA_p3 ea_p3 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u
XTB_p3 eb_p3 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u

* quad at +500 mV, dummy, both pairs TAP1 against VINN
XQA1_p5a OUTN TAP1 ea_p5 VSS npn13G2 Nx=1 selft=0
XQA1_p5b OUTN TAP1 ea_p5 VSS npn13G2 Nx=1 selft=0
XQA1_p5c OUTN TAP1 ea_p5 VSS npn13G2 Nx=1 selft=0
XQA1_p5d OUTN TAP1 ea_p5 VSS npn13G2 Nx=1 selft=0
XQA1_p5e OUTN TAP1 ea_p5 VSS npn13G2 Nx=1 selft=0
XQA1_p5f OUTN TAP1 ea_p5 VSS npn13G2 Nx=1 selft=0
XQA1_p5g OUTN TAP1 ea_p5 VSS npn13G2 Nx=1 selft=0
XQA1_p5h OUTN TAP1 ea_p5 VSS npn13G2 Nx=1 selft=0
XQA2_p5a OUTP VINN ea_p5 VSS npn13G2 Nx=1 selft=0
XQA2_p5b OUTP VINN ea_p5 VSS npn13G2 Nx=1 selft=0
XQA2_p5c OUTP VINN ea_p5 VSS npn13G2 Nx=1 selft=0
XQA2_p5d OUTP VINN ea_p5 VSS npn13G2 Nx=1 selft=0
XQA2_p5e OUTP VINN ea_p5 VSS npn13G2 Nx=1 selft=0
XQA2_p5f OUTP VINN ea_p5 VSS npn13G2 Nx=1 selft=0
XQA2_p5g OUTP VINN ea_p5 VSS npn13G2 Nx=1 selft=0
XQA2_p5h OUTP VINN ea_p5 VSS npn13G2 Nx=1 selft=0
XQB1_p5a OUTN TAP1 eb_p5 VSS npn13G2 Nx=1 selft=0
XQB1_p5b OUTN TAP1 eb_p5 VSS npn13G2 Nx=1 selft=0
XQB1_p5c OUTN TAP1 eb_p5 VSS npn13G2 Nx=1 selft=0
XQB1_p5d OUTN TAP1 eb_p5 VSS npn13G2 Nx=1 selft=0
XQB1_p5e OUTN TAP1 eb_p5 VSS npn13G2 Nx=1 selft=0
XQB1_p5f OUTN TAP1 eb_p5 VSS npn13G2 Nx=1 selft=0
XQB1_p5g OUTN TAP1 eb_p5 VSS npn13G2 Nx=1 selft=0
XQB1_p5h OUTN TAP1 eb_p5 VSS npn13G2 Nx=1 selft=0
XQB2_p5a OUTP VINN eb_p5 VSS npn13G2 Nx=1 selft=0
XQB2_p5b OUTP VINN eb_p5 VSS npn13G2 Nx=1 selft=0
XQB2_p5c OUTP VINN eb_p5 VSS npn13G2 Nx=1 selft=0
XQB2_p5d OUTP VINN eb_p5 VSS npn13G2 Nx=1 selft=0
XQB2_p5e OUTP VINN eb_p5 VSS npn13G2 Nx=1 selft=0
XQB2_p5f OUTP VINN eb_p5 VSS npn13G2 Nx=1 selft=0
XQB2_p5g OUTP VINN eb_p5 VSS npn13G2 Nx=1 selft=0
XQB2_p5h OUTP VINN eb_p5 VSS npn13G2 Nx=1 selft=0
XTA_p5 ea_p5 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u
XTB_p5 eb_p5 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u

* offset current, one quad's worth, into OUTN
* The two halves follow VINP and VINN, like the end dummies' pairs that carry the same
* current into OUTP, so the tails' drain-voltage dependence cancels between the sides.
* 8.87 NU a half, because the tails of the dummies and the quads sit a little lower.
* Nx=10, so that each half's drawn group is as wide as its 9 NU tail.
XQC1 OUTN VINP ec1 VSS npn13G2 Nx=10 selft=0
XQC2 OUTN VINN ec2 VSS npn13G2 Nx=10 selft=0
XTC1 ec1 NBIAS VSS VSS sg13_lv_nmos w=88.74u l=2u ng=9 m=1 as=18.34p ad=18.34p ps=102.32u pd=102.32u
XTC2 ec2 NBIAS VSS VSS sg13_lv_nmos w=88.74u l=2u ng=9 m=1 as=18.34p ad=18.34p ps=102.32u pd=102.32u

* sources 58 PU a side, on the gate that the common-mode loop sets
* Each finger carries about 31 uA at 27 C. More fingers at less current would add
* drain capacitance to the fold node.
* 1 um fingers halve the sources' share of the midscale error, and with the fold loop
* holding the outputs at VCM they keep 0.14 V over saturation at slow_cold 85 C.
XSP OUTP PBIAS AVDD AVDD sg13_lv_pmos w=580u l=1u ng=58 m=1 as=111.7p ad=110.2p ps=612.34u pd=602.04u
XSN OUTN PBIAS AVDD AVDD sg13_lv_pmos w=580u l=1u ng=58 m=1 as=111.7p ad=110.2p ps=612.34u pd=602.04u

* loads to VCM, 750 ohm
* The fold's time constant follows the load, so the swing comes from large tails on a
* small load rather than the other way round.
XRP OUTP VCM VSS rppd w=2u l=5.53u b=0
XRN OUTN VCM VSS rppd w=2u l=5.53u b=0

.ends folder_q

* I folder, quads at even hundreds of mV
.subckt folder_i VINP VINN TAP0 TAP2 TAP4 TAP6 TAP8 TAP10 OUTP OUTN AVDD VSS NBIAS PBIAS VCM
* Every HBT is eight separate Nx=1 instances: the kit draws area mismatch per
* instance, so copies made with m= or Nx would not average it. Four gave midscale
* errors of 0.43 LSB sigma at fast_hot, most of it from the HBTs.
* pair tails 9 NU (225 uA at 27 C)

* quad at -600 mV, dummy, both pairs VINP against VREFN, so no base sits at VREFP
XQA1_m6a OUTP VINP ea_m6 VSS npn13G2 Nx=1 selft=0
XQA1_m6b OUTP VINP ea_m6 VSS npn13G2 Nx=1 selft=0
XQA1_m6c OUTP VINP ea_m6 VSS npn13G2 Nx=1 selft=0
XQA1_m6d OUTP VINP ea_m6 VSS npn13G2 Nx=1 selft=0
XQA1_m6e OUTP VINP ea_m6 VSS npn13G2 Nx=1 selft=0
XQA1_m6f OUTP VINP ea_m6 VSS npn13G2 Nx=1 selft=0
XQA1_m6g OUTP VINP ea_m6 VSS npn13G2 Nx=1 selft=0
XQA1_m6h OUTP VINP ea_m6 VSS npn13G2 Nx=1 selft=0
XQA2_m6a OUTN TAP0 ea_m6 VSS npn13G2 Nx=1 selft=0
XQA2_m6b OUTN TAP0 ea_m6 VSS npn13G2 Nx=1 selft=0
XQA2_m6c OUTN TAP0 ea_m6 VSS npn13G2 Nx=1 selft=0
XQA2_m6d OUTN TAP0 ea_m6 VSS npn13G2 Nx=1 selft=0
XQA2_m6e OUTN TAP0 ea_m6 VSS npn13G2 Nx=1 selft=0
XQA2_m6f OUTN TAP0 ea_m6 VSS npn13G2 Nx=1 selft=0
XQA2_m6g OUTN TAP0 ea_m6 VSS npn13G2 Nx=1 selft=0
XQA2_m6h OUTN TAP0 ea_m6 VSS npn13G2 Nx=1 selft=0
XQB1_m6a OUTP VINP eb_m6 VSS npn13G2 Nx=1 selft=0
XQB1_m6b OUTP VINP eb_m6 VSS npn13G2 Nx=1 selft=0
XQB1_m6c OUTP VINP eb_m6 VSS npn13G2 Nx=1 selft=0
XQB1_m6d OUTP VINP eb_m6 VSS npn13G2 Nx=1 selft=0
XQB1_m6e OUTP VINP eb_m6 VSS npn13G2 Nx=1 selft=0
XQB1_m6f OUTP VINP eb_m6 VSS npn13G2 Nx=1 selft=0
XQB1_m6g OUTP VINP eb_m6 VSS npn13G2 Nx=1 selft=0
XQB1_m6h OUTP VINP eb_m6 VSS npn13G2 Nx=1 selft=0
XQB2_m6a OUTN TAP0 eb_m6 VSS npn13G2 Nx=1 selft=0
XQB2_m6b OUTN TAP0 eb_m6 VSS npn13G2 Nx=1 selft=0
XQB2_m6c OUTN TAP0 eb_m6 VSS npn13G2 Nx=1 selft=0
XQB2_m6d OUTN TAP0 eb_m6 VSS npn13G2 Nx=1 selft=0
XQB2_m6e OUTN TAP0 eb_m6 VSS npn13G2 Nx=1 selft=0
XQB2_m6f OUTN TAP0 eb_m6 VSS npn13G2 Nx=1 selft=0
XQB2_m6g OUTN TAP0 eb_m6 VSS npn13G2 Nx=1 selft=0
XQB2_m6h OUTN TAP0 eb_m6 VSS npn13G2 Nx=1 selft=0
XTA_m6 ea_m6 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u
XTB_m6 eb_m6 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u

* quad at -400 mV
XQA1_m4a OUTN VINP ea_m4 VSS npn13G2 Nx=1 selft=0
XQA1_m4b OUTN VINP ea_m4 VSS npn13G2 Nx=1 selft=0
XQA1_m4c OUTN VINP ea_m4 VSS npn13G2 Nx=1 selft=0
XQA1_m4d OUTN VINP ea_m4 VSS npn13G2 Nx=1 selft=0
XQA1_m4e OUTN VINP ea_m4 VSS npn13G2 Nx=1 selft=0
XQA1_m4f OUTN VINP ea_m4 VSS npn13G2 Nx=1 selft=0
XQA1_m4g OUTN VINP ea_m4 VSS npn13G2 Nx=1 selft=0
XQA1_m4h OUTN VINP ea_m4 VSS npn13G2 Nx=1 selft=0
XQA2_m4a OUTP TAP2 ea_m4 VSS npn13G2 Nx=1 selft=0
XQA2_m4b OUTP TAP2 ea_m4 VSS npn13G2 Nx=1 selft=0
XQA2_m4c OUTP TAP2 ea_m4 VSS npn13G2 Nx=1 selft=0
XQA2_m4d OUTP TAP2 ea_m4 VSS npn13G2 Nx=1 selft=0
XQA2_m4e OUTP TAP2 ea_m4 VSS npn13G2 Nx=1 selft=0
XQA2_m4f OUTP TAP2 ea_m4 VSS npn13G2 Nx=1 selft=0
XQA2_m4g OUTP TAP2 ea_m4 VSS npn13G2 Nx=1 selft=0
XQA2_m4h OUTP TAP2 ea_m4 VSS npn13G2 Nx=1 selft=0
XQB1_m4a OUTN TAP10 eb_m4 VSS npn13G2 Nx=1 selft=0
XQB1_m4b OUTN TAP10 eb_m4 VSS npn13G2 Nx=1 selft=0
XQB1_m4c OUTN TAP10 eb_m4 VSS npn13G2 Nx=1 selft=0
XQB1_m4d OUTN TAP10 eb_m4 VSS npn13G2 Nx=1 selft=0
XQB1_m4e OUTN TAP10 eb_m4 VSS npn13G2 Nx=1 selft=0
XQB1_m4f OUTN TAP10 eb_m4 VSS npn13G2 Nx=1 selft=0
XQB1_m4g OUTN TAP10 eb_m4 VSS npn13G2 Nx=1 selft=0
XQB1_m4h OUTN TAP10 eb_m4 VSS npn13G2 Nx=1 selft=0
XQB2_m4a OUTP VINN eb_m4 VSS npn13G2 Nx=1 selft=0
XQB2_m4b OUTP VINN eb_m4 VSS npn13G2 Nx=1 selft=0
XQB2_m4c OUTP VINN eb_m4 VSS npn13G2 Nx=1 selft=0
XQB2_m4d OUTP VINN eb_m4 VSS npn13G2 Nx=1 selft=0
XQB2_m4e OUTP VINN eb_m4 VSS npn13G2 Nx=1 selft=0
XQB2_m4f OUTP VINN eb_m4 VSS npn13G2 Nx=1 selft=0
XQB2_m4g OUTP VINN eb_m4 VSS npn13G2 Nx=1 selft=0
XQB2_m4h OUTP VINN eb_m4 VSS npn13G2 Nx=1 selft=0
XTA_m4 ea_m4 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u
XTB_m4 eb_m4 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u

* quad at -200 mV
XQA1_m2a OUTP VINP ea_m2 VSS npn13G2 Nx=1 selft=0
XQA1_m2b OUTP VINP ea_m2 VSS npn13G2 Nx=1 selft=0
XQA1_m2c OUTP VINP ea_m2 VSS npn13G2 Nx=1 selft=0
XQA1_m2d OUTP VINP ea_m2 VSS npn13G2 Nx=1 selft=0
XQA1_m2e OUTP VINP ea_m2 VSS npn13G2 Nx=1 selft=0
XQA1_m2f OUTP VINP ea_m2 VSS npn13G2 Nx=1 selft=0
XQA1_m2g OUTP VINP ea_m2 VSS npn13G2 Nx=1 selft=0
XQA1_m2h OUTP VINP ea_m2 VSS npn13G2 Nx=1 selft=0
XQA2_m2a OUTN TAP4 ea_m2 VSS npn13G2 Nx=1 selft=0
XQA2_m2b OUTN TAP4 ea_m2 VSS npn13G2 Nx=1 selft=0
XQA2_m2c OUTN TAP4 ea_m2 VSS npn13G2 Nx=1 selft=0
XQA2_m2d OUTN TAP4 ea_m2 VSS npn13G2 Nx=1 selft=0
XQA2_m2e OUTN TAP4 ea_m2 VSS npn13G2 Nx=1 selft=0
XQA2_m2f OUTN TAP4 ea_m2 VSS npn13G2 Nx=1 selft=0
XQA2_m2g OUTN TAP4 ea_m2 VSS npn13G2 Nx=1 selft=0
XQA2_m2h OUTN TAP4 ea_m2 VSS npn13G2 Nx=1 selft=0
XQB1_m2a OUTP TAP8 eb_m2 VSS npn13G2 Nx=1 selft=0
XQB1_m2b OUTP TAP8 eb_m2 VSS npn13G2 Nx=1 selft=0
XQB1_m2c OUTP TAP8 eb_m2 VSS npn13G2 Nx=1 selft=0
XQB1_m2d OUTP TAP8 eb_m2 VSS npn13G2 Nx=1 selft=0
XQB1_m2e OUTP TAP8 eb_m2 VSS npn13G2 Nx=1 selft=0
XQB1_m2f OUTP TAP8 eb_m2 VSS npn13G2 Nx=1 selft=0
XQB1_m2g OUTP TAP8 eb_m2 VSS npn13G2 Nx=1 selft=0
XQB1_m2h OUTP TAP8 eb_m2 VSS npn13G2 Nx=1 selft=0
XQB2_m2a OUTN VINN eb_m2 VSS npn13G2 Nx=1 selft=0
XQB2_m2b OUTN VINN eb_m2 VSS npn13G2 Nx=1 selft=0
XQB2_m2c OUTN VINN eb_m2 VSS npn13G2 Nx=1 selft=0
XQB2_m2d OUTN VINN eb_m2 VSS npn13G2 Nx=1 selft=0
XQB2_m2e OUTN VINN eb_m2 VSS npn13G2 Nx=1 selft=0
XQB2_m2f OUTN VINN eb_m2 VSS npn13G2 Nx=1 selft=0
XQB2_m2g OUTN VINN eb_m2 VSS npn13G2 Nx=1 selft=0
XQB2_m2h OUTN VINN eb_m2 VSS npn13G2 Nx=1 selft=0
XTA_m2 ea_m2 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u
XTB_m2 eb_m2 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u

* quad at 0 mV
XQA1_z0a OUTN VINP ea_z0 VSS npn13G2 Nx=1 selft=0
XQA1_z0b OUTN VINP ea_z0 VSS npn13G2 Nx=1 selft=0
XQA1_z0c OUTN VINP ea_z0 VSS npn13G2 Nx=1 selft=0
XQA1_z0d OUTN VINP ea_z0 VSS npn13G2 Nx=1 selft=0
XQA1_z0e OUTN VINP ea_z0 VSS npn13G2 Nx=1 selft=0
XQA1_z0f OUTN VINP ea_z0 VSS npn13G2 Nx=1 selft=0
XQA1_z0g OUTN VINP ea_z0 VSS npn13G2 Nx=1 selft=0
XQA1_z0h OUTN VINP ea_z0 VSS npn13G2 Nx=1 selft=0
XQA2_z0a OUTP TAP6 ea_z0 VSS npn13G2 Nx=1 selft=0
XQA2_z0b OUTP TAP6 ea_z0 VSS npn13G2 Nx=1 selft=0
XQA2_z0c OUTP TAP6 ea_z0 VSS npn13G2 Nx=1 selft=0
XQA2_z0d OUTP TAP6 ea_z0 VSS npn13G2 Nx=1 selft=0
XQA2_z0e OUTP TAP6 ea_z0 VSS npn13G2 Nx=1 selft=0
XQA2_z0f OUTP TAP6 ea_z0 VSS npn13G2 Nx=1 selft=0
XQA2_z0g OUTP TAP6 ea_z0 VSS npn13G2 Nx=1 selft=0
XQA2_z0h OUTP TAP6 ea_z0 VSS npn13G2 Nx=1 selft=0
XQB1_z0a OUTN TAP6 eb_z0 VSS npn13G2 Nx=1 selft=0
XQB1_z0b OUTN TAP6 eb_z0 VSS npn13G2 Nx=1 selft=0
XQB1_z0c OUTN TAP6 eb_z0 VSS npn13G2 Nx=1 selft=0
XQB1_z0d OUTN TAP6 eb_z0 VSS npn13G2 Nx=1 selft=0
XQB1_z0e OUTN TAP6 eb_z0 VSS npn13G2 Nx=1 selft=0
XQB1_z0f OUTN TAP6 eb_z0 VSS npn13G2 Nx=1 selft=0
XQB1_z0g OUTN TAP6 eb_z0 VSS npn13G2 Nx=1 selft=0
XQB1_z0h OUTN TAP6 eb_z0 VSS npn13G2 Nx=1 selft=0
XQB2_z0a OUTP VINN eb_z0 VSS npn13G2 Nx=1 selft=0
XQB2_z0b OUTP VINN eb_z0 VSS npn13G2 Nx=1 selft=0
XQB2_z0c OUTP VINN eb_z0 VSS npn13G2 Nx=1 selft=0
XQB2_z0d OUTP VINN eb_z0 VSS npn13G2 Nx=1 selft=0
XQB2_z0e OUTP VINN eb_z0 VSS npn13G2 Nx=1 selft=0
XQB2_z0f OUTP VINN eb_z0 VSS npn13G2 Nx=1 selft=0
XQB2_z0g OUTP VINN eb_z0 VSS npn13G2 Nx=1 selft=0
XQB2_z0h OUTP VINN eb_z0 VSS npn13G2 Nx=1 selft=0
XTA_z0 ea_z0 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u
XTB_z0 eb_z0 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u

* quad at +200 mV
XQA1_p2a OUTP VINP ea_p2 VSS npn13G2 Nx=1 selft=0
XQA1_p2b OUTP VINP ea_p2 VSS npn13G2 Nx=1 selft=0
XQA1_p2c OUTP VINP ea_p2 VSS npn13G2 Nx=1 selft=0
XQA1_p2d OUTP VINP ea_p2 VSS npn13G2 Nx=1 selft=0
XQA1_p2e OUTP VINP ea_p2 VSS npn13G2 Nx=1 selft=0
XQA1_p2f OUTP VINP ea_p2 VSS npn13G2 Nx=1 selft=0
XQA1_p2g OUTP VINP ea_p2 VSS npn13G2 Nx=1 selft=0
XQA1_p2h OUTP VINP ea_p2 VSS npn13G2 Nx=1 selft=0
XQA2_p2a OUTN TAP8 ea_p2 VSS npn13G2 Nx=1 selft=0
XQA2_p2b OUTN TAP8 ea_p2 VSS npn13G2 Nx=1 selft=0
XQA2_p2c OUTN TAP8 ea_p2 VSS npn13G2 Nx=1 selft=0
XQA2_p2d OUTN TAP8 ea_p2 VSS npn13G2 Nx=1 selft=0
XQA2_p2e OUTN TAP8 ea_p2 VSS npn13G2 Nx=1 selft=0
XQA2_p2f OUTN TAP8 ea_p2 VSS npn13G2 Nx=1 selft=0
XQA2_p2g OUTN TAP8 ea_p2 VSS npn13G2 Nx=1 selft=0
XQA2_p2h OUTN TAP8 ea_p2 VSS npn13G2 Nx=1 selft=0
XQB1_p2a OUTP TAP4 eb_p2 VSS npn13G2 Nx=1 selft=0
XQB1_p2b OUTP TAP4 eb_p2 VSS npn13G2 Nx=1 selft=0
XQB1_p2c OUTP TAP4 eb_p2 VSS npn13G2 Nx=1 selft=0
XQB1_p2d OUTP TAP4 eb_p2 VSS npn13G2 Nx=1 selft=0
XQB1_p2e OUTP TAP4 eb_p2 VSS npn13G2 Nx=1 selft=0
XQB1_p2f OUTP TAP4 eb_p2 VSS npn13G2 Nx=1 selft=0
XQB1_p2g OUTP TAP4 eb_p2 VSS npn13G2 Nx=1 selft=0
XQB1_p2h OUTP TAP4 eb_p2 VSS npn13G2 Nx=1 selft=0
XQB2_p2a OUTN VINN eb_p2 VSS npn13G2 Nx=1 selft=0
XQB2_p2b OUTN VINN eb_p2 VSS npn13G2 Nx=1 selft=0
XQB2_p2c OUTN VINN eb_p2 VSS npn13G2 Nx=1 selft=0
XQB2_p2d OUTN VINN eb_p2 VSS npn13G2 Nx=1 selft=0
XQB2_p2e OUTN VINN eb_p2 VSS npn13G2 Nx=1 selft=0
XQB2_p2f OUTN VINN eb_p2 VSS npn13G2 Nx=1 selft=0
XQB2_p2g OUTN VINN eb_p2 VSS npn13G2 Nx=1 selft=0
XQB2_p2h OUTN VINN eb_p2 VSS npn13G2 Nx=1 selft=0
XTA_p2 ea_p2 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u
XTB_p2 eb_p2 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u

* quad at +400 mV
XQA1_p4a OUTN VINP ea_p4 VSS npn13G2 Nx=1 selft=0
XQA1_p4b OUTN VINP ea_p4 VSS npn13G2 Nx=1 selft=0
XQA1_p4c OUTN VINP ea_p4 VSS npn13G2 Nx=1 selft=0
XQA1_p4d OUTN VINP ea_p4 VSS npn13G2 Nx=1 selft=0
XQA1_p4e OUTN VINP ea_p4 VSS npn13G2 Nx=1 selft=0
XQA1_p4f OUTN VINP ea_p4 VSS npn13G2 Nx=1 selft=0
XQA1_p4g OUTN VINP ea_p4 VSS npn13G2 Nx=1 selft=0
XQA1_p4h OUTN VINP ea_p4 VSS npn13G2 Nx=1 selft=0
XQA2_p4a OUTP TAP10 ea_p4 VSS npn13G2 Nx=1 selft=0
XQA2_p4b OUTP TAP10 ea_p4 VSS npn13G2 Nx=1 selft=0
XQA2_p4c OUTP TAP10 ea_p4 VSS npn13G2 Nx=1 selft=0
XQA2_p4d OUTP TAP10 ea_p4 VSS npn13G2 Nx=1 selft=0
XQA2_p4e OUTP TAP10 ea_p4 VSS npn13G2 Nx=1 selft=0
XQA2_p4f OUTP TAP10 ea_p4 VSS npn13G2 Nx=1 selft=0
XQA2_p4g OUTP TAP10 ea_p4 VSS npn13G2 Nx=1 selft=0
XQA2_p4h OUTP TAP10 ea_p4 VSS npn13G2 Nx=1 selft=0
XQB1_p4a OUTN TAP2 eb_p4 VSS npn13G2 Nx=1 selft=0
XQB1_p4b OUTN TAP2 eb_p4 VSS npn13G2 Nx=1 selft=0
XQB1_p4c OUTN TAP2 eb_p4 VSS npn13G2 Nx=1 selft=0
XQB1_p4d OUTN TAP2 eb_p4 VSS npn13G2 Nx=1 selft=0
XQB1_p4e OUTN TAP2 eb_p4 VSS npn13G2 Nx=1 selft=0
XQB1_p4f OUTN TAP2 eb_p4 VSS npn13G2 Nx=1 selft=0
XQB1_p4g OUTN TAP2 eb_p4 VSS npn13G2 Nx=1 selft=0
XQB1_p4h OUTN TAP2 eb_p4 VSS npn13G2 Nx=1 selft=0
XQB2_p4a OUTP VINN eb_p4 VSS npn13G2 Nx=1 selft=0
XQB2_p4b OUTP VINN eb_p4 VSS npn13G2 Nx=1 selft=0
XQB2_p4c OUTP VINN eb_p4 VSS npn13G2 Nx=1 selft=0
XQB2_p4d OUTP VINN eb_p4 VSS npn13G2 Nx=1 selft=0
XQB2_p4e OUTP VINN eb_p4 VSS npn13G2 Nx=1 selft=0
XQB2_p4f OUTP VINN eb_p4 VSS npn13G2 Nx=1 selft=0
XQB2_p4g OUTP VINN eb_p4 VSS npn13G2 Nx=1 selft=0
XQB2_p4h OUTP VINN eb_p4 VSS npn13G2 Nx=1 selft=0
XTA_p4 ea_p4 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u
XTB_p4 eb_p4 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u

* quad at +600 mV, dummy, both pairs VREFN against VINN
XQA1_p6a OUTP TAP0 ea_p6 VSS npn13G2 Nx=1 selft=0
XQA1_p6b OUTP TAP0 ea_p6 VSS npn13G2 Nx=1 selft=0
XQA1_p6c OUTP TAP0 ea_p6 VSS npn13G2 Nx=1 selft=0
XQA1_p6d OUTP TAP0 ea_p6 VSS npn13G2 Nx=1 selft=0
XQA1_p6e OUTP TAP0 ea_p6 VSS npn13G2 Nx=1 selft=0
XQA1_p6f OUTP TAP0 ea_p6 VSS npn13G2 Nx=1 selft=0
XQA1_p6g OUTP TAP0 ea_p6 VSS npn13G2 Nx=1 selft=0
XQA1_p6h OUTP TAP0 ea_p6 VSS npn13G2 Nx=1 selft=0
XQA2_p6a OUTN VINN ea_p6 VSS npn13G2 Nx=1 selft=0
XQA2_p6b OUTN VINN ea_p6 VSS npn13G2 Nx=1 selft=0
XQA2_p6c OUTN VINN ea_p6 VSS npn13G2 Nx=1 selft=0
XQA2_p6d OUTN VINN ea_p6 VSS npn13G2 Nx=1 selft=0
XQA2_p6e OUTN VINN ea_p6 VSS npn13G2 Nx=1 selft=0
XQA2_p6f OUTN VINN ea_p6 VSS npn13G2 Nx=1 selft=0
XQA2_p6g OUTN VINN ea_p6 VSS npn13G2 Nx=1 selft=0
XQA2_p6h OUTN VINN ea_p6 VSS npn13G2 Nx=1 selft=0
XQB1_p6a OUTP TAP0 eb_p6 VSS npn13G2 Nx=1 selft=0
XQB1_p6b OUTP TAP0 eb_p6 VSS npn13G2 Nx=1 selft=0
XQB1_p6c OUTP TAP0 eb_p6 VSS npn13G2 Nx=1 selft=0
XQB1_p6d OUTP TAP0 eb_p6 VSS npn13G2 Nx=1 selft=0
XQB1_p6e OUTP TAP0 eb_p6 VSS npn13G2 Nx=1 selft=0
XQB1_p6f OUTP TAP0 eb_p6 VSS npn13G2 Nx=1 selft=0
XQB1_p6g OUTP TAP0 eb_p6 VSS npn13G2 Nx=1 selft=0
XQB1_p6h OUTP TAP0 eb_p6 VSS npn13G2 Nx=1 selft=0
XQB2_p6a OUTN VINN eb_p6 VSS npn13G2 Nx=1 selft=0
XQB2_p6b OUTN VINN eb_p6 VSS npn13G2 Nx=1 selft=0
XQB2_p6c OUTN VINN eb_p6 VSS npn13G2 Nx=1 selft=0
XQB2_p6d OUTN VINN eb_p6 VSS npn13G2 Nx=1 selft=0
XQB2_p6e OUTN VINN eb_p6 VSS npn13G2 Nx=1 selft=0
XQB2_p6f OUTN VINN eb_p6 VSS npn13G2 Nx=1 selft=0
XQB2_p6g OUTN VINN eb_p6 VSS npn13G2 Nx=1 selft=0
XQB2_p6h OUTN VINN eb_p6 VSS npn13G2 Nx=1 selft=0
XTA_p6 ea_p6 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u
XTB_p6 eb_p6 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u

* tail slope compensation
* The quad tails gain current with drain voltage, and with an odd number of
* quads this leaves an error of -Vd/2 times one pair's tail conductance at
* each crossing (4 mV at +-400 mV). XQK1 follows VINP while XQK2 sits at
* mid-ladder, so their 9 NU tails add the opposite term and no offset.
* Nx=10 each gives the drawn groups the width of their 9 NU tails
XQK1 OUTN VINP ek1 VSS npn13G2 Nx=10 selft=0
XQK2 OUTP TAP6 ek2 VSS npn13G2 Nx=10 selft=0
XTK1 ek1 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u
XTK2 ek2 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u

* dummy slope compensation
* Both pairs of each end dummy follow the input with their emitters, so their tails add a
* term proportional to the input on each side. XQS1 and XQS2 add the opposite term.
XQS1 OUTN VINP es1 VSS npn13G2 Nx=10 selft=0
XQS2 OUTP VINN es2 VSS npn13G2 Nx=10 selft=0
XTS1 es1 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u
XTS2 es2 NBIAS VSS VSS sg13_lv_nmos w=90u l=2u ng=9 m=1 as=18.6p ad=18.6p ps=103.72u pd=103.72u

* sources 74 PU a side, on the gate that the common-mode loop sets
* Eight more than the I folder's quads need, for the XQS pair, which keeps the I and Q
* outputs at the same level under the one loop.
XSP OUTP PBIAS AVDD AVDD sg13_lv_pmos w=740u l=1u ng=74 m=1 as=142.2p ad=140.6p ps=779.7u pd=768.1u
XSN OUTN PBIAS AVDD AVDD sg13_lv_pmos w=740u l=1u ng=74 m=1 as=142.2p ad=140.6p ps=779.7u pd=768.1u

* loads to VCM, 750 ohm
XRP OUTP VCM VSS rppd w=2u l=5.53u b=0
XRN OUTN VCM VSS rppd w=2u l=5.53u b=0

.ends folder_i

* interpolation ring
.subckt interpolator QP QN IP IN PH1P PH2P PH3P PH5P PH6P PH7P PH1N PH2N PH3N PH5N PH6N PH7N VSS
* Each quarter is 2.8 kohm. Segment ratios are fitted on the simulated tt folds
* so that every phase crosses zero on its code transition (pure sines would
* give 0.293, 0.207, 0.207, 0.293).

* QP to IN
XRQP_1 QP PH1P VSS rppd w=2u l=6.22u b=0
XRPH1P_2 PH1P PH2P VSS rppd w=2u l=4.21u b=0
XRPH2P_3 PH2P PH3P VSS rppd w=2u l=4.16u b=0
XRPH3P_4 PH3P IN VSS rppd w=2u l=6.09u b=0

* IN to QN
XRIN_1 IN PH5P VSS rppd w=2u l=6.05u b=0
XRPH5P_2 PH5P PH6P VSS rppd w=2u l=4.17u b=0
XRPH6P_3 PH6P PH7P VSS rppd w=2u l=4.21u b=0
XRPH7P_4 PH7P QN VSS rppd w=2u l=6.25u b=0

* QN to IP
XRQN_1 QN PH1N VSS rppd w=2u l=6.22u b=0
XRPH1N_2 PH1N PH2N VSS rppd w=2u l=4.21u b=0
XRPH2N_3 PH2N PH3N VSS rppd w=2u l=4.16u b=0
XRPH3N_4 PH3N IP VSS rppd w=2u l=6.09u b=0

* IP to QP
XRIP_1 IP PH5N VSS rppd w=2u l=6.05u b=0
XRPH5N_2 PH5N PH6N VSS rppd w=2u l=4.17u b=0
XRPH6N_3 PH6N PH7N VSS rppd w=2u l=4.21u b=0
XRPH7N_4 PH7N QP VSS rppd w=2u l=6.25u b=0
.ends interpolator
