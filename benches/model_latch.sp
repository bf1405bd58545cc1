* pigeon-gray block run for the model: the instant at which the latches sample their inputs
.param period=2.5n edge=30p first={2*period} swing=20m ramp=200p
.param when={first+2*period}

* VPL, which the preamplifiers' loop holds at VCM
VCM cm 0 1.35
VDVDD dvdd 0 {dvdd}

* clock as in the converter: 30 ps edges through 50 ohm, 21 latches and the clock wiring
VCK ck 0 PULSE(0 {dvdd} {first} {edge} {edge} {period/2-edge} {period})
RCK ck clk 50
CwCLK clk 0 150f

* each latch input ramps through zero 8 ps later than the one before, around the third edge,
* from the preamplifier output common mode through the preamplifier load
VS0 s0 0 PWL(0 {-swing} {when-48p-ramp/2} {-swing} {when-48p+ramp/2} {swing})
ESP0 sp0 cm s0 0 0.5
ESN0 sn0 cm s0 0 -0.5
RP0 sp0 inp0 1.33k
RN0 sn0 inn0 1.33k
XL0 inp0 inn0 clk d0 db0 dvdd 0 latch
VS1 s1 0 PWL(0 {-swing} {when-40p-ramp/2} {-swing} {when-40p+ramp/2} {swing})
ESP1 sp1 cm s1 0 0.5
ESN1 sn1 cm s1 0 -0.5
RP1 sp1 inp1 1.33k
RN1 sn1 inn1 1.33k
XL1 inp1 inn1 clk d1 db1 dvdd 0 latch
VS2 s2 0 PWL(0 {-swing} {when-32p-ramp/2} {-swing} {when-32p+ramp/2} {swing})
ESP2 sp2 cm s2 0 0.5
ESN2 sn2 cm s2 0 -0.5
RP2 sp2 inp2 1.33k
RN2 sn2 inn2 1.33k
XL2 inp2 inn2 clk d2 db2 dvdd 0 latch
VS3 s3 0 PWL(0 {-swing} {when-24p-ramp/2} {-swing} {when-24p+ramp/2} {swing})
ESP3 sp3 cm s3 0 0.5
ESN3 sn3 cm s3 0 -0.5
RP3 sp3 inp3 1.33k
RN3 sn3 inn3 1.33k
XL3 inp3 inn3 clk d3 db3 dvdd 0 latch
VS4 s4 0 PWL(0 {-swing} {when-16p-ramp/2} {-swing} {when-16p+ramp/2} {swing})
ESP4 sp4 cm s4 0 0.5
ESN4 sn4 cm s4 0 -0.5
RP4 sp4 inp4 1.33k
RN4 sn4 inn4 1.33k
XL4 inp4 inn4 clk d4 db4 dvdd 0 latch
VS5 s5 0 PWL(0 {-swing} {when-8p-ramp/2} {-swing} {when-8p+ramp/2} {swing})
ESP5 sp5 cm s5 0 0.5
ESN5 sn5 cm s5 0 -0.5
RP5 sp5 inp5 1.33k
RN5 sn5 inn5 1.33k
XL5 inp5 inn5 clk d5 db5 dvdd 0 latch
VS6 s6 0 PWL(0 {-swing} {when-ramp/2} {-swing} {when+ramp/2} {swing})
ESP6 sp6 cm s6 0 0.5
ESN6 sn6 cm s6 0 -0.5
RP6 sp6 inp6 1.33k
RN6 sn6 inn6 1.33k
XL6 inp6 inn6 clk d6 db6 dvdd 0 latch
VS7 s7 0 PWL(0 {-swing} {when+8p-ramp/2} {-swing} {when+8p+ramp/2} {swing})
ESP7 sp7 cm s7 0 0.5
ESN7 sn7 cm s7 0 -0.5
RP7 sp7 inp7 1.33k
RN7 sn7 inn7 1.33k
XL7 inp7 inn7 clk d7 db7 dvdd 0 latch
VS8 s8 0 PWL(0 {-swing} {when+16p-ramp/2} {-swing} {when+16p+ramp/2} {swing})
ESP8 sp8 cm s8 0 0.5
ESN8 sn8 cm s8 0 -0.5
RP8 sp8 inp8 1.33k
RN8 sn8 inn8 1.33k
XL8 inp8 inn8 clk d8 db8 dvdd 0 latch
VS9 s9 0 PWL(0 {-swing} {when+24p-ramp/2} {-swing} {when+24p+ramp/2} {swing})
ESP9 sp9 cm s9 0 0.5
ESN9 sn9 cm s9 0 -0.5
RP9 sp9 inp9 1.33k
RN9 sn9 inn9 1.33k
XL9 inp9 inn9 clk d9 db9 dvdd 0 latch
VS10 s10 0 PWL(0 {-swing} {when+32p-ramp/2} {-swing} {when+32p+ramp/2} {swing})
ESP10 sp10 cm s10 0 0.5
ESN10 sn10 cm s10 0 -0.5
RP10 sp10 inp10 1.33k
RN10 sn10 inn10 1.33k
XL10 inp10 inn10 clk d10 db10 dvdd 0 latch
VS11 s11 0 PWL(0 {-swing} {when+40p-ramp/2} {-swing} {when+40p+ramp/2} {swing})
ESP11 sp11 cm s11 0 0.5
ESN11 sn11 cm s11 0 -0.5
RP11 sp11 inp11 1.33k
RN11 sn11 inn11 1.33k
XL11 inp11 inn11 clk d11 db11 dvdd 0 latch
VS12 s12 0 PWL(0 {-swing} {when+48p-ramp/2} {-swing} {when+48p+ramp/2} {swing})
ESP12 sp12 cm s12 0 0.5
ESN12 sn12 cm s12 0 -0.5
RP12 sp12 inp12 1.33k
RN12 sn12 inn12 1.33k
XL12 inp12 inn12 clk d12 db12 dvdd 0 latch
VS13 s13 0 PWL(0 {-swing} {when+56p-ramp/2} {-swing} {when+56p+ramp/2} {swing})
ESP13 sp13 cm s13 0 0.5
ESN13 sn13 cm s13 0 -0.5
RP13 sp13 inp13 1.33k
RN13 sn13 inn13 1.33k
XL13 inp13 inn13 clk d13 db13 dvdd 0 latch
VS14 s14 0 PWL(0 {-swing} {when+64p-ramp/2} {-swing} {when+64p+ramp/2} {swing})
ESP14 sp14 cm s14 0 0.5
ESN14 sn14 cm s14 0 -0.5
RP14 sp14 inp14 1.33k
RN14 sn14 inn14 1.33k
XL14 inp14 inn14 clk d14 db14 dvdd 0 latch
VS15 s15 0 PWL(0 {-swing} {when+72p-ramp/2} {-swing} {when+72p+ramp/2} {swing})
ESP15 sp15 cm s15 0 0.5
ESN15 sn15 cm s15 0 -0.5
RP15 sp15 inp15 1.33k
RN15 sn15 inn15 1.33k
XL15 inp15 inn15 clk d15 db15 dvdd 0 latch
VS16 s16 0 PWL(0 {-swing} {when+80p-ramp/2} {-swing} {when+80p+ramp/2} {swing})
ESP16 sp16 cm s16 0 0.5
ESN16 sn16 cm s16 0 -0.5
RP16 sp16 inp16 1.33k
RN16 sn16 inn16 1.33k
XL16 inp16 inn16 clk d16 db16 dvdd 0 latch
VS17 s17 0 PWL(0 {-swing} {when+88p-ramp/2} {-swing} {when+88p+ramp/2} {swing})
ESP17 sp17 cm s17 0 0.5
ESN17 sn17 cm s17 0 -0.5
RP17 sp17 inp17 1.33k
RN17 sn17 inn17 1.33k
XL17 inp17 inn17 clk d17 db17 dvdd 0 latch
VS18 s18 0 PWL(0 {-swing} {when+96p-ramp/2} {-swing} {when+96p+ramp/2} {swing})
ESP18 sp18 cm s18 0 0.5
ESN18 sn18 cm s18 0 -0.5
RP18 sp18 inp18 1.33k
RN18 sn18 inn18 1.33k
XL18 inp18 inn18 clk d18 db18 dvdd 0 latch
VS19 s19 0 PWL(0 {-swing} {when+104p-ramp/2} {-swing} {when+104p+ramp/2} {swing})
ESP19 sp19 cm s19 0 0.5
ESN19 sn19 cm s19 0 -0.5
RP19 sp19 inp19 1.33k
RN19 sn19 inn19 1.33k
XL19 inp19 inn19 clk d19 db19 dvdd 0 latch
VS20 s20 0 PWL(0 {-swing} {when+112p-ramp/2} {-swing} {when+112p+ramp/2} {swing})
ESP20 sp20 cm s20 0 0.5
ESN20 sn20 cm s20 0 -0.5
RP20 sp20 inp20 1.33k
RN20 sn20 inn20 1.33k
XL20 inp20 inn20 clk d20 db20 dvdd 0 latch

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(inp0) v(inn0) v(d0) v(inp1) v(inn1) v(d1) v(inp2) v(inn2) v(d2) v(inp3) v(inn3) v(d3) v(inp4) v(inn4) v(d4) v(inp5) v(inn5) v(d5) v(inp6) v(inn6) v(d6) v(inp7) v(inn7) v(d7) v(inp8) v(inn8) v(d8) v(inp9) v(inn9) v(d9) v(inp10) v(inn10) v(d10) v(inp11) v(inn11) v(d11) v(inp12) v(inn12) v(d12) v(inp13) v(inn13) v(d13) v(inp14) v(inn14) v(d14) v(inp15) v(inn15) v(d15) v(inp16) v(inn16) v(d16) v(inp17) v(inn17) v(d17) v(inp18) v(inn18) v(d18) v(inp19) v(inn19) v(d19) v(inp20) v(inn20) v(d20)
tran 2p 13.5n 0 5p
wrdata latch.txt v(clk) v(inp0) v(inn0) v(d0) v(inp1) v(inn1) v(d1) v(inp2) v(inn2) v(d2) v(inp3) v(inn3) v(d3) v(inp4) v(inn4) v(d4) v(inp5) v(inn5) v(d5) v(inp6) v(inn6) v(d6) v(inp7) v(inn7) v(d7) v(inp8) v(inn8) v(d8) v(inp9) v(inn9) v(d9) v(inp10) v(inn10) v(d10) v(inp11) v(inn11) v(d11) v(inp12) v(inn12) v(d12) v(inp13) v(inn13) v(d13) v(inp14) v(inn14) v(d14) v(inp15) v(inn15) v(d15) v(inp16) v(inn16) v(d16) v(inp17) v(inn17) v(d17) v(inp18) v(inn18) v(d18) v(inp19) v(inn19) v(d19) v(inp20) v(inn20) v(d20)
.endc
.end
