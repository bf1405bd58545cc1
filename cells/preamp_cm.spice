* common-mode loop of the preamplifiers: holds their load node VPL at VCM by setting the bleed gate PB
.subckt preamp_cm VPL VCM PB AVDD VSS NBIAS

* load node
* The loads of all 21 preamplifiers meet here. Each preamplifier's two loads carry opposite
* signal currents, so VPL carries only the difference between the tails and the bleeds,
* which runs from -14% to +6% of the tails over the corners with a fixed bleed gate.
* 200 ohm to VCM turns that difference into the loop's error, and the loop holds VPL
* within 25 mV of VCM. 400 ohm peaked by 0.9 dB. 20 pF takes the latches' common-mode kicks.
XRPL VPL VCM VSS rppd w=4u l=3u b=0
XCPL1 VPL VSS cap_cmim w=40u l=40u
XCPL2 VPL VSS cap_cmim w=40u l=40u
XCPL3 VPL VSS cap_cmim w=40u l=40u
XCPL4 VPL VSS cap_cmim w=40u l=40u
XCPL5 VPL VSS cap_cmim w=40u l=40u
XCPL6 VPL VSS cap_cmim w=40u l=40u
XCPL7 VPL VSS cap_cmim w=40u l=40u
XCPL8 VPL VSS cap_cmim w=40u l=40u

* error amplifier, as in the fold loop
XM1 D VCM SD VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2 O VPL SO VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRD SD TAIL VSS rppd w=1u l=74u b=0
XRO SO TAIL VSS rppd w=1u l=74u b=0
XMT TAIL NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM3 D D AVDD AVDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM4 O D AVDD AVDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* dominant pole, below the pole of the PB line, whose 42 bleed gates hold about 12 pF
XCC1 O AVDD cap_cmim w=40u l=40u
XCC2 O AVDD cap_cmim w=40u l=40u
XCC3 O AVDD cap_cmim w=40u l=40u
XCC4 O AVDD cap_cmim w=40u l=40u
XCC5 O AVDD cap_cmim w=40u l=40u
XCC6 O AVDD cap_cmim w=40u l=40u

* PB diode
* Two NU into a diode, less what the degenerated PMOS returns; the bleeds are 103
* times the diode, which carries 20 to 32 uA of the two NU over temperature.
XMF PB NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMD PB PB AVDD AVDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM5 PB O SR AVDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XRS AVDD SR VSS rppd w=2u l=18u b=0

* estimated wiring
CwO O VSS 10f
.ends preamp_cm
