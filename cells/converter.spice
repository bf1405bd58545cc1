* pigeon-gray analog top: front end and the 21 latches
.subckt converter VINP VINN VREFP VREFN CLK AVDD DVDD VSS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20

XFE VINP VINN VREFP VREFN AVDD VSS
+ PRE_P0 PRE_N0 PRE_P1 PRE_N1 PRE_P2 PRE_N2 PRE_P3 PRE_N3 PRE_P4 PRE_N4 PRE_P5 PRE_N5 PRE_P6 PRE_N6 PRE_P7 PRE_N7 PRE_P8 PRE_N8 PRE_P9 PRE_N9 PRE_P10 PRE_N10
+ PRE_P11 PRE_N11 PRE_P12 PRE_N12 PRE_P13 PRE_N13 PRE_P14 PRE_N14 PRE_P15 PRE_N15 PRE_P16 PRE_N16 PRE_P17 PRE_N17 PRE_P18 PRE_N18 PRE_P19 PRE_N19 PRE_P20 PRE_N20 frontend

* latches, D0 to D15 fine, D16 QF, D17 IF, D18 G4R, D19 G5R, D20 in range
XL0 PRE_P0 PRE_N0 CLK D0 DB0 DVDD VSS latch
XL1 PRE_P1 PRE_N1 CLK D1 DB1 DVDD VSS latch
XL2 PRE_P2 PRE_N2 CLK D2 DB2 DVDD VSS latch
XL3 PRE_P3 PRE_N3 CLK D3 DB3 DVDD VSS latch
XL4 PRE_P4 PRE_N4 CLK D4 DB4 DVDD VSS latch
XL5 PRE_P5 PRE_N5 CLK D5 DB5 DVDD VSS latch
XL6 PRE_P6 PRE_N6 CLK D6 DB6 DVDD VSS latch
XL7 PRE_P7 PRE_N7 CLK D7 DB7 DVDD VSS latch
XL8 PRE_P8 PRE_N8 CLK D8 DB8 DVDD VSS latch
XL9 PRE_P9 PRE_N9 CLK D9 DB9 DVDD VSS latch
XL10 PRE_P10 PRE_N10 CLK D10 DB10 DVDD VSS latch
XL11 PRE_P11 PRE_N11 CLK D11 DB11 DVDD VSS latch
XL12 PRE_P12 PRE_N12 CLK D12 DB12 DVDD VSS latch
XL13 PRE_P13 PRE_N13 CLK D13 DB13 DVDD VSS latch
XL14 PRE_P14 PRE_N14 CLK D14 DB14 DVDD VSS latch
XL15 PRE_P15 PRE_N15 CLK D15 DB15 DVDD VSS latch
XL16 PRE_P16 PRE_N16 CLK D16 DB16 DVDD VSS latch
XL17 PRE_P17 PRE_N17 CLK D17 DB17 DVDD VSS latch
XL18 PRE_P18 PRE_N18 CLK D18 DB18 DVDD VSS latch
XL19 PRE_P19 PRE_N19 CLK D19 DB19 DVDD VSS latch
XL20 PRE_P20 PRE_N20 CLK D20 DB20 DVDD VSS latch

* estimated wiring
CwCLK CLK VSS 150f
.ends converter
