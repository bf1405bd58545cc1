* preamplifier of a fine comparator, two npn13G2 pairs summed on rppd loads
.subckt preamp INAP INAN INBP INBN OUTP OUTN DVDD VSS NBIAS na=5 nb=5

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

* loads
* The gain is the load drop over VT. We chose 1.33 kohm (175 mV drop, gain 6.4) as a
* compromise with the forward base-collector bias at DVDD = 1.14 V and 1.45 V input.
XRP DVDD OUTP VSS rppd w=2u l=10u b=0
XRN DVDD OUTN VSS rppd w=2u l=10u b=0

* estimated wiring
* the outputs carry the averaging ring taps
CwP OUTP VSS 4f
CwN OUTN VSS 4f
.ends preamp
