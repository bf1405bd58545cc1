* input, 50 ohm each side
VSP sp 0 SIN({vcm} {amplitude/2} {fin} 0 0 0)
VSN sn 0 SIN({vcm} {-amplitude/2} {fin} 0 0 0)
RSP sp vinp 50
RSN sn vinn 50

* clock, 30 ps edges through 50 ohm
VCK ck 0 PULSE(0 {dvdd} {first} {edge} {edge} {period/2-edge} {period})
RCK ck clk 50

XADC vinp vinn refp refn clk avdd dvdd 0
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 converter

* correction stage in Icarus; vectors are listed most significant bit first
VRST rst 0 PWL(0 0 {first+3.2*period} 0 {first+3.2*period+edge} {dvdd})
ACLOCK [clk] [qclk] toclock
ATODIG [rst d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [qrst q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] todig
ALOGIC [qrst qclk q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [cflag c5 c4 c3 c2 c1 c0] correction
ATOANA [c0 c1 c2 c3 c4 c5 cflag] [code0 code1 code2 code3 code4 code5 flag] toana
* a single threshold on the clock, because 0 to X to 1 would be two rising edges in Icarus
.model toclock adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model todig adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1e-12 fall_delay=1e-12)
.model toana dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=10e-12 t_fall=10e-12 input_load=1e-15)
.model correction d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/correction_cosim.vvp"] delay=10e-12)
