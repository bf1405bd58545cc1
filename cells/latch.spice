* StrongARM latch with NAND set-reset output
.subckt latch INP INN CLK OUTP OUTN DVDD VSS

* clocked tail
XM0 TAIL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
XM1 DP INP TAIL VSS sg13_lv_nmos w=6u l=0.18u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM2 DN INN TAIL VSS sg13_lv_nmos w=6u l=0.18u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* cross-coupled inverters
* With the inputs near 1.33 V the input pair drops DP and DN within about 80 ps, so these
* pairs decide on little gain and set most of the offset, 9.9 of the 12 mV one sigma at tt.
* A longer L raised it and took the decision at slow_cold past 1.3 ns.
XM3 LN LP DP VSS sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4 LP LN DN VSS sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM5 LN LP DVDD DVDD sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM6 LP LN DVDD DVDD sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset to DVDD while CLK is low
XM7 LN CLK DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 LP CLK DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 DP CLK DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 DN CLK DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* buffers
* Two inverters isolate LN and LP from the NAND latch. Loaded directly by the NAND
* inputs, whose capacitance depends on the held state, the threshold moved 2.4 mV
* against the previous decision. The first inverter trips below the 0.6 V plateau that
* LN and LP share before they split.
XM11 BN LN DVDD DVDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM12 BN LN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM13 BP LP DVDD DVDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM14 BP LP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM15 SETN BN DVDD DVDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM16 SETN BN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM17 RESETN BP DVDD DVDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM18 RESETN BP VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* set-reset latch, OUTP = NAND(SETN, OUTN)
XM19 OUTP SETN DVDD DVDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM20 OUTP OUTN DVDD DVDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM21 OUTP OUTN SP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM22 SP SETN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTN = NAND(RESETN, OUTP)
XM23 OUTN RESETN DVDD DVDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM24 OUTN OUTP DVDD DVDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM25 OUTN OUTP SN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM26 SN RESETN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wiring
CwCLK CLK VSS 6f
CwP OUTP VSS 10f
CwN OUTN VSS 10f
.ends latch
