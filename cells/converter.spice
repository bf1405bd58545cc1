* pigeon-gray analog top: ladder, folders, interpolator, comparators and bias
.subckt converter VINP VINN VREFP VREFN CLK AVDD DVDD VSS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20

* reference ladder
XLAD VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 VSS ladder

* bias, mirror lines and load node
XBIAS AVDD VSS NBIAS PBIAS VCM bias

* folders
XG5 VINP VINN TAP6 G5P G5N AVDD VSS NBIAS PBIAS VCM folder_g5
XG4 VINP VINN TAP4 TAP8 G4P G4N AVDD VSS NBIAS PBIAS VCM folder_g4
XOOR VINP VINN TAP2 TAP10 OORP OORN AVDD VSS NBIAS PBIAS VCM folder_oor
XFQ VINP VINN TAP1 TAP3 TAP5 TAP7 TAP9 TAP11 QP QN AVDD VSS NBIAS PBIAS VCM folder_q
XFI VINP VINN VREFN TAP2 TAP4 TAP6 TAP8 TAP10 VREFP IP IN AVDD VSS NBIAS PBIAS VCM folder_i

* interpolator ring
XRING QP QN IP IN PH1P PH2P PH3P PH5P PH6P PH7P PH1N PH2N PH3N PH5N PH6N PH7N VSS interpolator

* Q and I reach their comparators about 60 ps ahead of the ring taps, so the fine
* comparators take them through about 750 ohm into 80 fF of preamplifier inputs.
XDQP QP QPD VSS rppd w=1u l=2.8u b=0
XDQN QN QND VSS rppd w=1u l=2.8u b=0
XDIP IP IPD VSS rppd w=1u l=2.8u b=0
XDIN IN IND VSS rppd w=1u l=2.8u b=0

* fine comparators: even ones decide a phase, odd ones the mean of two neighbours
XC0 QPD QND QPD QND CLK PRE_P0 PRE_N0 D0 DB0 DVDD VSS NBIAS comparator
XC1 QPD QND PH1P PH1N CLK PRE_P1 PRE_N1 D1 DB1 DVDD VSS NBIAS comparator na=4 nb=5
XC2 PH1P PH1N PH1P PH1N CLK PRE_P2 PRE_N2 D2 DB2 DVDD VSS NBIAS comparator
XC3 PH1P PH1N PH2P PH2N CLK PRE_P3 PRE_N3 D3 DB3 DVDD VSS NBIAS comparator
XC4 PH2P PH2N PH2P PH2N CLK PRE_P4 PRE_N4 D4 DB4 DVDD VSS NBIAS comparator
XC5 PH2P PH2N PH3P PH3N CLK PRE_P5 PRE_N5 D5 DB5 DVDD VSS NBIAS comparator
XC6 PH3P PH3N PH3P PH3N CLK PRE_P6 PRE_N6 D6 DB6 DVDD VSS NBIAS comparator
XC7 PH3P PH3N IND IPD CLK PRE_P7 PRE_N7 D7 DB7 DVDD VSS NBIAS comparator na=5 nb=4
XC8 IND IPD IND IPD CLK PRE_P8 PRE_N8 D8 DB8 DVDD VSS NBIAS comparator
XC9 IND IPD PH5P PH5N CLK PRE_P9 PRE_N9 D9 DB9 DVDD VSS NBIAS comparator na=4 nb=5
XC10 PH5P PH5N PH5P PH5N CLK PRE_P10 PRE_N10 D10 DB10 DVDD VSS NBIAS comparator
XC11 PH5P PH5N PH6P PH6N CLK PRE_P11 PRE_N11 D11 DB11 DVDD VSS NBIAS comparator
XC12 PH6P PH6N PH6P PH6N CLK PRE_P12 PRE_N12 D12 DB12 DVDD VSS NBIAS comparator
XC13 PH6P PH6N PH7P PH7N CLK PRE_P13 PRE_N13 D13 DB13 DVDD VSS NBIAS comparator
XC14 PH7P PH7N PH7P PH7N CLK PRE_P14 PRE_N14 D14 DB14 DVDD VSS NBIAS comparator
XC15 PH7P PH7N QND QPD CLK PRE_P15 PRE_N15 D15 DB15 DVDD VSS NBIAS comparator na=5 nb=4

* coarse comparators
XC16 QP QN QP QN CLK PRE_P16 PRE_N16 D16 DB16 DVDD VSS NBIAS comparator
XC17 IP IN IP IN CLK PRE_P17 PRE_N17 D17 DB17 DVDD VSS NBIAS comparator
XC18 G4P G4N G4P G4N CLK PRE_P18 PRE_N18 D18 DB18 DVDD VSS NBIAS comparator
XC19 G5P G5N G5P G5N CLK PRE_P19 PRE_N19 D19 DB19 DVDD VSS NBIAS comparator
XC20 OORP OORN OORP OORN CLK PRE_P20 PRE_N20 D20 DB20 DVDD VSS NBIAS comparator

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
CwCLK CLK VSS 150f
CwNBIAS NBIAS VSS 1p
CwPBIAS PBIAS AVDD 1p
CwVCM VCM VSS 500f
.ends converter
