* preamplifier of a fine comparator, two npn13G2 pairs summed on rppd loads
.subckt preamp INAP INAN INBP INBN OUTP OUTN AVDD VPL VSS NBIAS PB na=5 nb=5

* pair A
* Each transistor is two Nx=1 instances, which averages the kit's per-instance area
* draw (offset sigma 2.1 mV instead of 2.9 mV over 48 preamps).
XQA1 OUTN INAP TAILA VSS npn13G2 Nx=1 selft=0
XQA2 OUTN INAP TAILA VSS npn13G2 Nx=1 selft=0
XQA3 OUTP INAN TAILA VSS npn13G2 Nx=1 selft=0
XQA4 OUTP INAN TAILA VSS npn13G2 Nx=1 selft=0

* pair B
XQB1 OUTN INBP TAILB VSS npn13G2 Nx=1 selft=0
XQB2 OUTN INBP TAILB VSS npn13G2 Nx=1 selft=0
XQB3 OUTP INBN TAILB VSS npn13G2 Nx=1 selft=0
XQB4 OUTP INBN TAILB VSS npn13G2 Nx=1 selft=0

* tails
* 5 NU per pair, 0.25 mA in all. An odd comparator next to Q or I weights the Q or I
* pair down (4 NU), because Q and I swing about 1.3 times the ring taps and would pull
* the averaged crossing toward their own.
XMTA TAILA NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m={na} as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMTB TAILB NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m={nb} as=3.4p ad=3.4p ps=20.68u pd=20.68u

* loads, 1.33 kohm, gain 6.4
* VPL sits at VCM whatever DVDD does, so the collectors stay within 0.3 V of the highest
* fold at both ends of DVDD, where a load on DVDD left 0.36 V at DVDD = 1.14 V and 85 C.
XRP VPL OUTP VSS rppd w=2u l=10u b=0
XRN VPL OUTN VSS rppd w=2u l=10u b=0

* bleed, half the tail into each output
* The loads then carry only the signal, so the side that takes the whole tail drops
* half as far below VPL. The preamplifiers' loop sets PB so that the bleeds match the tails.
XSP OUTP PB AVDD AVDD sg13_lv_pmos w=20u l=0.5u ng=2 m={(na+nb)/4} as=6.8p ad=3.8p ps=41.36u pd=20.76u
XSN OUTN PB AVDD AVDD sg13_lv_pmos w=20u l=0.5u ng=2 m={(na+nb)/4} as=6.8p ad=3.8p ps=41.36u pd=20.76u

* estimated wiring
* the outputs carry the averaging ring taps
CwP OUTP VSS 4f
CwN OUTN VSS 4f
.ends preamp
