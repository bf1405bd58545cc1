* analog front end: ladder, bias, folders, core and its common-mode loop, preamplifiers and averaging ring
.subckt frontend VINP VINN VREFP VREFN AVDD VSS
+ PRE_P0 PRE_N0 PRE_P1 PRE_N1 PRE_P2 PRE_N2 PRE_P3 PRE_N3 PRE_P4 PRE_N4 PRE_P5 PRE_N5 PRE_P6 PRE_N6 PRE_P7 PRE_N7 PRE_P8 PRE_N8 PRE_P9 PRE_N9 PRE_P10 PRE_N10
+ PRE_P11 PRE_N11 PRE_P12 PRE_N12 PRE_P13 PRE_N13 PRE_P14 PRE_N14 PRE_P15 PRE_N15 PRE_P16 PRE_N16 PRE_P17 PRE_N17 PRE_P18 PRE_N18 PRE_P19 PRE_N19 PRE_P20 PRE_N20

* reference ladder
XLAD VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 VSS ladder

* bias, mirror lines and load node
* VCM at TAP6, the input's own common mode (1.35 V): a folder HBT whose base is at the top
* of the input range then keeps VCE 0.4 V at 85 C, where VBE is smallest. TAP4 left 0.32 V.
* Higher would take the PMOS sources out of saturation at AVDD = 1.71 V.
XBIAS AVDD VSS NBIAS PBIAS VCM TAP6 bias

* folders
XG5 VINP VINN TAP6 G5P G5N AVDD VSS NBIAS PBIAS VCM folder_g5
XG4 VINP VINN TAP4 TAP8 G4P G4N AVDD VSS NBIAS PBIAS VCM folder_g4
XOOR VINP VINN TAP2 TAP10 OORP OORN AVDD VSS NBIAS PBIAS VCM folder_oor
XCORE VINP VINN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 VREFN
+ QP QN IP IN QPD QND IPD IND PH1P PH2P PH3P PH5P PH6P PH7P PH1N PH2N PH3N PH5N PH6N PH7N
+ AVDD VSS NBIAS PQ VCM core
XCM QP QN IP IN VCM PQ AVDD VSS NBIAS fold_cm

* preamplifier load node and its loop
XPCM VPL VCM PB AVDD VSS NBIAS preamp_cm

* fine preamplifiers: even ones take a phase, odd ones the mean of two neighbours
XP0 QPD QND QPD QND PRE_P0 PRE_N0 AVDD VPL VSS NBIAS PB preamp
XP1 QPD QND PH1P PH1N PRE_P1 PRE_N1 AVDD VPL VSS NBIAS PB preamp na=4 nb=5
XP2 PH1P PH1N PH1P PH1N PRE_P2 PRE_N2 AVDD VPL VSS NBIAS PB preamp
XP3 PH1P PH1N PH2P PH2N PRE_P3 PRE_N3 AVDD VPL VSS NBIAS PB preamp
XP4 PH2P PH2N PH2P PH2N PRE_P4 PRE_N4 AVDD VPL VSS NBIAS PB preamp
XP5 PH2P PH2N PH3P PH3N PRE_P5 PRE_N5 AVDD VPL VSS NBIAS PB preamp
XP6 PH3P PH3N PH3P PH3N PRE_P6 PRE_N6 AVDD VPL VSS NBIAS PB preamp
XP7 PH3P PH3N IND IPD PRE_P7 PRE_N7 AVDD VPL VSS NBIAS PB preamp na=5 nb=4
XP8 IND IPD IND IPD PRE_P8 PRE_N8 AVDD VPL VSS NBIAS PB preamp
XP9 IND IPD PH5P PH5N PRE_P9 PRE_N9 AVDD VPL VSS NBIAS PB preamp na=4 nb=5
XP10 PH5P PH5N PH5P PH5N PRE_P10 PRE_N10 AVDD VPL VSS NBIAS PB preamp
XP11 PH5P PH5N PH6P PH6N PRE_P11 PRE_N11 AVDD VPL VSS NBIAS PB preamp
XP12 PH6P PH6N PH6P PH6N PRE_P12 PRE_N12 AVDD VPL VSS NBIAS PB preamp
XP13 PH6P PH6N PH7P PH7N PRE_P13 PRE_N13 AVDD VPL VSS NBIAS PB preamp
XP14 PH7P PH7N PH7P PH7N PRE_P14 PRE_N14 AVDD VPL VSS NBIAS PB preamp
XP15 PH7P PH7N QND QPD PRE_P15 PRE_N15 AVDD VPL VSS NBIAS PB preamp na=5 nb=4

* coarse preamplifiers
XP16 QP QN QP QN PRE_P16 PRE_N16 AVDD VPL VSS NBIAS PB preamp
XP17 IP IN IP IN PRE_P17 PRE_N17 AVDD VPL VSS NBIAS PB preamp
XP18 G4P G4N G4P G4N PRE_P18 PRE_N18 AVDD VPL VSS NBIAS PB preamp
XP19 G5P G5N G5P G5N PRE_P19 PRE_N19 AVDD VPL VSS NBIAS PB preamp
XP20 OORP OORN OORP OORN PRE_P20 PRE_N20 AVDD VPL VSS NBIAS PB preamp

* averaging ring over the fine preamplifier outputs, one preamplifier load per segment
* The wrap crosses over because FINE[16] is NOT FINE[0].
XRA0P PRE_P0 PRE_P1 VSS rppd w=2u l=10u b=0
XRA0N PRE_N0 PRE_N1 VSS rppd w=2u l=10u b=0
XRA1P PRE_P1 PRE_P2 VSS rppd w=2u l=10u b=0
XRA1N PRE_N1 PRE_N2 VSS rppd w=2u l=10u b=0
XRA2P PRE_P2 PRE_P3 VSS rppd w=2u l=10u b=0
XRA2N PRE_N2 PRE_N3 VSS rppd w=2u l=10u b=0
XRA3P PRE_P3 PRE_P4 VSS rppd w=2u l=10u b=0
XRA3N PRE_N3 PRE_N4 VSS rppd w=2u l=10u b=0
XRA4P PRE_P4 PRE_P5 VSS rppd w=2u l=10u b=0
XRA4N PRE_N4 PRE_N5 VSS rppd w=2u l=10u b=0
XRA5P PRE_P5 PRE_P6 VSS rppd w=2u l=10u b=0
XRA5N PRE_N5 PRE_N6 VSS rppd w=2u l=10u b=0
XRA6P PRE_P6 PRE_P7 VSS rppd w=2u l=10u b=0
XRA6N PRE_N6 PRE_N7 VSS rppd w=2u l=10u b=0
XRA7P PRE_P7 PRE_P8 VSS rppd w=2u l=10u b=0
XRA7N PRE_N7 PRE_N8 VSS rppd w=2u l=10u b=0
XRA8P PRE_P8 PRE_P9 VSS rppd w=2u l=10u b=0
XRA8N PRE_N8 PRE_N9 VSS rppd w=2u l=10u b=0
XRA9P PRE_P9 PRE_P10 VSS rppd w=2u l=10u b=0
XRA9N PRE_N9 PRE_N10 VSS rppd w=2u l=10u b=0
XRA10P PRE_P10 PRE_P11 VSS rppd w=2u l=10u b=0
XRA10N PRE_N10 PRE_N11 VSS rppd w=2u l=10u b=0
XRA11P PRE_P11 PRE_P12 VSS rppd w=2u l=10u b=0
XRA11N PRE_N11 PRE_N12 VSS rppd w=2u l=10u b=0
XRA12P PRE_P12 PRE_P13 VSS rppd w=2u l=10u b=0
XRA12N PRE_N12 PRE_N13 VSS rppd w=2u l=10u b=0
XRA13P PRE_P13 PRE_P14 VSS rppd w=2u l=10u b=0
XRA13N PRE_N13 PRE_N14 VSS rppd w=2u l=10u b=0
XRA14P PRE_P14 PRE_P15 VSS rppd w=2u l=10u b=0
XRA14N PRE_N14 PRE_N15 VSS rppd w=2u l=10u b=0
XRA15P PRE_P15 PRE_N0 VSS rppd w=2u l=10u b=0
XRA15N PRE_N15 PRE_P0 VSS rppd w=2u l=10u b=0

* estimated wiring
* The nets from the drawn core to the comparators are not drawn, so they keep estimates.
CwQP QP VSS 20f
CwQN QN VSS 20f
CwIP IP VSS 20f
CwIN IN VSS 20f
CwQPD QPD VSS 10f
CwQND QND VSS 10f
CwIPD IPD VSS 10f
CwIND IND VSS 10f
CwPH1P PH1P VSS 10f
CwPH2P PH2P VSS 10f
CwPH3P PH3P VSS 10f
CwPH5P PH5P VSS 10f
CwPH6P PH6P VSS 10f
CwPH7P PH7P VSS 10f
CwPH1N PH1N VSS 10f
CwPH2N PH2N VSS 10f
CwPH3N PH3N VSS 10f
CwPH5N PH5N VSS 10f
CwPH6N PH6N VSS 10f
CwPH7N PH7N VSS 10f
CwNBIAS NBIAS VSS 1p
CwPBIAS PBIAS AVDD 1p
CwPQ PQ AVDD 1p
CwVCM VCM VSS 500f
.ends frontend
