* bias cell: PTAT reference, NBIAS and PBIAS mirrors, VCM buffer
.subckt bias AVDD VSS NBIAS PBIAS VCM REF

* delta-VBE core, 1 against 8
xq_unit base base VSS VSS npn13G2 Nx=1 selft=0
xq_big1 pgate base emitter VSS npn13G2 Nx=1 selft=0
xq_big2 pgate base emitter VSS npn13G2 Nx=1 selft=0
xq_big3 pgate base emitter VSS npn13G2 Nx=1 selft=0
xq_big4 pgate base emitter VSS npn13G2 Nx=1 selft=0
xq_big5 pgate base emitter VSS npn13G2 Nx=1 selft=0
xq_big6 pgate base emitter VSS npn13G2 Nx=1 selft=0
xq_big7 pgate base emitter VSS npn13G2 Nx=1 selft=0
xq_big8 pgate base emitter VSS npn13G2 Nx=1 selft=0
xr_ptat emitter VSS VSS rppd w=2u l=17u b=0
xp_core pgate pgate AVDD AVDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp_unit base pgate AVDD AVDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xc_core pgate AVDD cap_cmim w=10u l=10u
* estimated wiring
Cw_pgate pgate VSS 20f
Cw_base base VSS 15f
Cw_emitter emitter VSS 10f

* start-up
xp_pullup kick VSS AVDD AVDD sg13_hv_pmos w=0.45u l=20u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
* hv, because kick sits at AVDD until the core runs
xn_kick pgate kick base VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_shield kick AVDD sense VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* NU copy, which sinks far more than the pull-up once NBIAS is up
xn_sense sense NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* NBIAS
* two core copies into two NU diodes
xp_nout1 ndrop pgate AVDD AVDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp_nout2 ndrop pgate AVDD AVDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* keeps the copies below 1.3 V from source to drain
xr_ndrop ndrop NBIAS VSS rppd w=1u l=38u b=0
xn_diode1 NBIAS NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn_diode2 NBIAS NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PBIAS
* two NU copies into two PU diodes
xn_pout1 pdrop NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn_pout2 pdrop NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* puts the NU copies at the drain voltage of the NBIAS diodes, because NU current rises
* about 6% per 100 mV of drain voltage
xr_pdrop PBIAS pdrop VSS rppd w=1u l=64u b=0
xp_diode1 PBIAS PBIAS AVDD AVDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp_diode2 PBIAS PBIAS AVDD AVDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* VCM gate reference
* A PTAT copy into the resistor alone puts VCM below REF, and the regulation below adds
* what brings it to REF. The PTAT gate alone drifted VCM by +0.6 mV/K, which the folders'
* base-collector junctions cannot take at both ends of the temperature range.
xp_ref refgate pgate AVDD AVDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 61 um for REF at TAP6 (1.35 V); 53 um, sized for TAP4, left the trim 100 mV to add
xr_refgate refgate VSS VSS rppd w=1u l=61u b=0

* VCM regulation against REF
* A narrow pair and a wide mirror keep the pair saturated with its inputs at 1.35 V and
* AVDD at 1.71 V; 5 um pairs under 5 um mirrors sat at VDS 0.17 V there, at a loop gain of 2.
xn_amp1 vdiode VCM vtail VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_amp2 vamp REF vtail VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_amptail vtail NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp_ampdiode vdiode vdiode AVDD AVDD sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xp_ampmirror vamp vdiode AVDD AVDD sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* about 10 pF, which keeps the loop's bandwidth near 1 MHz, below the pole of the follower gate
xc_amp1 vamp AVDD cap_cmim w=40u l=40u
xc_amp2 vamp AVDD cap_cmim w=40u l=40u
xc_amp3 vamp AVDD cap_cmim w=40u l=40u
xc_amp4 vamp AVDD cap_cmim w=40u l=40u
* trim current into the gate resistor, degenerated to set the loop gain
xp_trim refgate vamp vtrim AVDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xr_trim AVDD vtrim VSS rppd w=1u l=37u b=0

* VCM follower
* standing current of the follower
xp_vcm1 VCM PBIAS AVDD AVDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp_vcm2 VCM PBIAS AVDD AVDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp_vcm3 VCM PBIAS AVDD AVDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp_vcm4 VCM PBIAS AVDD AVDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp_vcm5 VCM PBIAS AVDD AVDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp_vcm6 VCM PBIAS AVDD AVDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp_vcm7 VCM PBIAS AVDD AVDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp_vcm8 VCM PBIAS AVDD AVDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp_follow VSS refgate VCM VCM sg13_hv_pmos w=800u l=0.45u ng=80 as=155p ad=155p ps=850u pd=850u
* decoupling, which takes over from the follower above a few MHz
xc_vcm1 VCM VSS cap_cmim w=40u l=40u
xc_vcm2 VCM VSS cap_cmim w=40u l=40u
xc_vcm3 VCM VSS cap_cmim w=40u l=40u
xc_vcm4 VCM VSS cap_cmim w=40u l=40u

.ends bias
