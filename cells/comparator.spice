* fine comparator, preamplifier and StrongARM latch
.subckt comparator INAP INAN INBP INBN CLK PREP PREN OUTP OUTN DVDD VSS NBIAS na=5 nb=5

Xpre INAP INAN INBP INBN PREP PREN DVDD VSS NBIAS preamp na={na} nb={nb}
Xlatch PREP PREN CLK OUTP OUTN DVDD VSS latch

* estimated wiring
* CLK is the local stub from the clock spine, OUTP and OUTN run to the correction logic,
* and PREP and PREN are the taps of the averaging ring.
Cwclk CLK VSS 6f
Cwprep PREP VSS 4f
Cwpren PREN VSS 4f
Cwoutp OUTP VSS 10f
Cwoutn OUTN VSS 10f
.ends comparator
