* common-mode loop of the Q and I folds: sets the gate of their PMOS sources
.subckt fold_cm QP QN IP IN REF PQ AVDD VSS NBIAS

* sense
* 20 kohm from each fold node, so S is the mean of the four and carries no fold
XRSQP QP S VSS rppd w=1u l=74u b=0
XRSQN QN S VSS rppd w=1u l=74u b=0
XRSIP IP S VSS rppd w=1u l=74u b=0
XRSIN IN S VSS rppd w=1u l=74u b=0

* error amplifier
* The input pair is degenerated and the output carries four MIM units, which puts the
* loop's bandwidth at 4 to 6.5 MHz, below the pole of the heavily loaded PQ line.
XM1 D REF SD VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2 O S SO VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRD SD TAIL VSS rppd w=1u l=74u b=0
XRO SO TAIL VSS rppd w=1u l=74u b=0
XMT TAIL NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM3 D D AVDD AVDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM4 O D AVDD AVDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XCC1 O AVDD cap_cmim w=40u l=40u
XCC2 O AVDD cap_cmim w=40u l=40u
XCC3 O AVDD cap_cmim w=40u l=40u
XCC4 O AVDD cap_cmim w=40u l=40u

* PQ diode
* Twelve NU into a 9 PU diode as long as the sources, less what the degenerated PMOS
* returns. The diode carries about three times the current it needs, because the 1 um
* source gates put some 20 pF on PQ and a smaller diode let the loop peak by 1.8 dB.
XMF PQ NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m=12 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMD PQ PQ AVDD AVDD sg13_lv_pmos w=90u l=1u ng=6 as=27.3p ad=25.8p ps=180.8u pd=171.6u
XM5 PQ O SR AVDD sg13_lv_pmos w=120u l=0.5u ng=12 as=31.8p ad=22.8p ps=186.2u pd=124.6u
XRS1 AVDD SR VSS rppd w=2u l=18u b=0
XRS2 AVDD SR VSS rppd w=2u l=18u b=0
XRS3 AVDD SR VSS rppd w=2u l=18u b=0

* estimated wiring
CwS S VSS 20f
CwO O VSS 10f
.ends fold_cm
