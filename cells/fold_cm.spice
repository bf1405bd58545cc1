* common-mode loop of the Q and I folds: sets the gate of their PMOS sources
.subckt fold_cm QP QN IP IN REF PQ AVDD VSS NBIAS

* sense
* 20 kohm from each fold node, so S is the mean of the four and carries no fold
XRSQP QP S VSS rppd w=1u l=74u b=0
XRSQN QN S VSS rppd w=1u l=74u b=0
XRSIP IP S VSS rppd w=1u l=74u b=0
XRSIN IN S VSS rppd w=1u l=74u b=0

* error amplifier
XM1 D REF TAIL VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2 O S TAIL VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMT TAIL NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM3 D D AVDD AVDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM4 O D AVDD AVDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XCC O AVDD cap_cmim w=40u l=40u

* PQ diode
* Two NU into 1.5 PU, less what the degenerated PMOS returns: the sources run at about
* one PU each with the loop in the middle of its range.
XMF PQ NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMD PQ PQ AVDD AVDD sg13_lv_pmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
XM5 PQ O SR AVDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XRS AVDD SR VSS rppd w=1u l=18u b=0

* estimated wiring
CwS S VSS 20f
CwO O VSS 10f
.ends fold_cm
