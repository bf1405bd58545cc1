* pigeon-gray latch offset: 32 latches on one slow differential ramp, each input through the preamplifier load
.param period=2.5n edge=30p cycles=256 span=80m cm=1.33

VDVDD dvdd 0 {dvdd}
VCK clk 0 PULSE(0 {dvdd} {period/2} {edge} {edge} {period/2-edge} {period})

* differential input from -80 mV to +80 mV over 256 decisions, about the preamplifier output common mode
VSP sp 0 PWL(0 {cm-span/2} {cycles*period} {cm+span/2})
VSN sn 0 PWL(0 {cm+span/2} {cycles*period} {cm-span/2})

RP0 sp inp0 1.33k
RN0 sn inn0 1.33k
XL0 inp0 inn0 clk d0 db0 dvdd 0 latch
RP1 sp inp1 1.33k
RN1 sn inn1 1.33k
XL1 inp1 inn1 clk d1 db1 dvdd 0 latch
RP2 sp inp2 1.33k
RN2 sn inn2 1.33k
XL2 inp2 inn2 clk d2 db2 dvdd 0 latch
RP3 sp inp3 1.33k
RN3 sn inn3 1.33k
XL3 inp3 inn3 clk d3 db3 dvdd 0 latch
RP4 sp inp4 1.33k
RN4 sn inn4 1.33k
XL4 inp4 inn4 clk d4 db4 dvdd 0 latch
RP5 sp inp5 1.33k
RN5 sn inn5 1.33k
XL5 inp5 inn5 clk d5 db5 dvdd 0 latch
RP6 sp inp6 1.33k
RN6 sn inn6 1.33k
XL6 inp6 inn6 clk d6 db6 dvdd 0 latch
RP7 sp inp7 1.33k
RN7 sn inn7 1.33k
XL7 inp7 inn7 clk d7 db7 dvdd 0 latch
RP8 sp inp8 1.33k
RN8 sn inn8 1.33k
XL8 inp8 inn8 clk d8 db8 dvdd 0 latch
RP9 sp inp9 1.33k
RN9 sn inn9 1.33k
XL9 inp9 inn9 clk d9 db9 dvdd 0 latch
RP10 sp inp10 1.33k
RN10 sn inn10 1.33k
XL10 inp10 inn10 clk d10 db10 dvdd 0 latch
RP11 sp inp11 1.33k
RN11 sn inn11 1.33k
XL11 inp11 inn11 clk d11 db11 dvdd 0 latch
RP12 sp inp12 1.33k
RN12 sn inn12 1.33k
XL12 inp12 inn12 clk d12 db12 dvdd 0 latch
RP13 sp inp13 1.33k
RN13 sn inn13 1.33k
XL13 inp13 inn13 clk d13 db13 dvdd 0 latch
RP14 sp inp14 1.33k
RN14 sn inn14 1.33k
XL14 inp14 inn14 clk d14 db14 dvdd 0 latch
RP15 sp inp15 1.33k
RN15 sn inn15 1.33k
XL15 inp15 inn15 clk d15 db15 dvdd 0 latch
RP16 sp inp16 1.33k
RN16 sn inn16 1.33k
XL16 inp16 inn16 clk d16 db16 dvdd 0 latch
RP17 sp inp17 1.33k
RN17 sn inn17 1.33k
XL17 inp17 inn17 clk d17 db17 dvdd 0 latch
RP18 sp inp18 1.33k
RN18 sn inn18 1.33k
XL18 inp18 inn18 clk d18 db18 dvdd 0 latch
RP19 sp inp19 1.33k
RN19 sn inn19 1.33k
XL19 inp19 inn19 clk d19 db19 dvdd 0 latch
RP20 sp inp20 1.33k
RN20 sn inn20 1.33k
XL20 inp20 inn20 clk d20 db20 dvdd 0 latch
RP21 sp inp21 1.33k
RN21 sn inn21 1.33k
XL21 inp21 inn21 clk d21 db21 dvdd 0 latch
RP22 sp inp22 1.33k
RN22 sn inn22 1.33k
XL22 inp22 inn22 clk d22 db22 dvdd 0 latch
RP23 sp inp23 1.33k
RN23 sn inn23 1.33k
XL23 inp23 inn23 clk d23 db23 dvdd 0 latch
RP24 sp inp24 1.33k
RN24 sn inn24 1.33k
XL24 inp24 inn24 clk d24 db24 dvdd 0 latch
RP25 sp inp25 1.33k
RN25 sn inn25 1.33k
XL25 inp25 inn25 clk d25 db25 dvdd 0 latch
RP26 sp inp26 1.33k
RN26 sn inn26 1.33k
XL26 inp26 inn26 clk d26 db26 dvdd 0 latch
RP27 sp inp27 1.33k
RN27 sn inn27 1.33k
XL27 inp27 inn27 clk d27 db27 dvdd 0 latch
RP28 sp inp28 1.33k
RN28 sn inn28 1.33k
XL28 inp28 inn28 clk d28 db28 dvdd 0 latch
RP29 sp inp29 1.33k
RN29 sn inn29 1.33k
XL29 inp29 inn29 clk d29 db29 dvdd 0 latch
RP30 sp inp30 1.33k
RN30 sn inn30 1.33k
XL30 inp30 inn30 clk d30 db30 dvdd 0 latch
RP31 sp inp31 1.33k
RN31 sn inn31 1.33k
XL31 inp31 inn31 clk d31 db31 dvdd 0 latch

.options method=gear reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
tran 5p 640n 0 20p
wrdata latch_offset.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18) v(d19) v(d20) v(d21) v(d22) v(d23) v(d24) v(d25) v(d26) v(d27) v(d28) v(d29) v(d30) v(d31)
.endc
.end
