* Behavioural 32-tap TDC, not a circuit: REF delayed by offset + k*step and sampled on the rising DIV edge,
* and REF itself sampled on the same edge
.subckt tdc_model REF DIV Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 QREF
+ step=7p offset=100p edge=30p

* DELAYED REFERENCE
atap0 REF tap0 delay0
atap1 REF tap1 delay1
atap2 REF tap2 delay2
atap3 REF tap3 delay3
atap4 REF tap4 delay4
atap5 REF tap5 delay5
atap6 REF tap6 delay6
atap7 REF tap7 delay7
atap8 REF tap8 delay8
atap9 REF tap9 delay9
atap10 REF tap10 delay10
atap11 REF tap11 delay11
atap12 REF tap12 delay12
atap13 REF tap13 delay13
atap14 REF tap14 delay14
atap15 REF tap15 delay15
atap16 REF tap16 delay16
atap17 REF tap17 delay17
atap18 REF tap18 delay18
atap19 REF tap19 delay19
atap20 REF tap20 delay20
atap21 REF tap21 delay21
atap22 REF tap22 delay22
atap23 REF tap23 delay23
atap24 REF tap24 delay24
atap25 REF tap25 delay25
atap26 REF tap26 delay26
atap27 REF tap27 delay27
atap28 REF tap28 delay28
atap29 REF tap29 delay29
atap30 REF tap30 delay30
atap31 REF tap31 delay31
.model delay0 d_buffer(rise_delay={offset+0*step} fall_delay={offset+0*step} input_load=1e-15)
.model delay1 d_buffer(rise_delay={offset+1*step} fall_delay={offset+1*step} input_load=1e-15)
.model delay2 d_buffer(rise_delay={offset+2*step} fall_delay={offset+2*step} input_load=1e-15)
.model delay3 d_buffer(rise_delay={offset+3*step} fall_delay={offset+3*step} input_load=1e-15)
.model delay4 d_buffer(rise_delay={offset+4*step} fall_delay={offset+4*step} input_load=1e-15)
.model delay5 d_buffer(rise_delay={offset+5*step} fall_delay={offset+5*step} input_load=1e-15)
.model delay6 d_buffer(rise_delay={offset+6*step} fall_delay={offset+6*step} input_load=1e-15)
.model delay7 d_buffer(rise_delay={offset+7*step} fall_delay={offset+7*step} input_load=1e-15)
.model delay8 d_buffer(rise_delay={offset+8*step} fall_delay={offset+8*step} input_load=1e-15)
.model delay9 d_buffer(rise_delay={offset+9*step} fall_delay={offset+9*step} input_load=1e-15)
.model delay10 d_buffer(rise_delay={offset+10*step} fall_delay={offset+10*step} input_load=1e-15)
.model delay11 d_buffer(rise_delay={offset+11*step} fall_delay={offset+11*step} input_load=1e-15)
.model delay12 d_buffer(rise_delay={offset+12*step} fall_delay={offset+12*step} input_load=1e-15)
.model delay13 d_buffer(rise_delay={offset+13*step} fall_delay={offset+13*step} input_load=1e-15)
.model delay14 d_buffer(rise_delay={offset+14*step} fall_delay={offset+14*step} input_load=1e-15)
.model delay15 d_buffer(rise_delay={offset+15*step} fall_delay={offset+15*step} input_load=1e-15)
.model delay16 d_buffer(rise_delay={offset+16*step} fall_delay={offset+16*step} input_load=1e-15)
.model delay17 d_buffer(rise_delay={offset+17*step} fall_delay={offset+17*step} input_load=1e-15)
.model delay18 d_buffer(rise_delay={offset+18*step} fall_delay={offset+18*step} input_load=1e-15)
.model delay19 d_buffer(rise_delay={offset+19*step} fall_delay={offset+19*step} input_load=1e-15)
.model delay20 d_buffer(rise_delay={offset+20*step} fall_delay={offset+20*step} input_load=1e-15)
.model delay21 d_buffer(rise_delay={offset+21*step} fall_delay={offset+21*step} input_load=1e-15)
.model delay22 d_buffer(rise_delay={offset+22*step} fall_delay={offset+22*step} input_load=1e-15)
.model delay23 d_buffer(rise_delay={offset+23*step} fall_delay={offset+23*step} input_load=1e-15)
.model delay24 d_buffer(rise_delay={offset+24*step} fall_delay={offset+24*step} input_load=1e-15)
.model delay25 d_buffer(rise_delay={offset+25*step} fall_delay={offset+25*step} input_load=1e-15)
.model delay26 d_buffer(rise_delay={offset+26*step} fall_delay={offset+26*step} input_load=1e-15)
.model delay27 d_buffer(rise_delay={offset+27*step} fall_delay={offset+27*step} input_load=1e-15)
.model delay28 d_buffer(rise_delay={offset+28*step} fall_delay={offset+28*step} input_load=1e-15)
.model delay29 d_buffer(rise_delay={offset+29*step} fall_delay={offset+29*step} input_load=1e-15)
.model delay30 d_buffer(rise_delay={offset+30*step} fall_delay={offset+30*step} input_load=1e-15)
.model delay31 d_buffer(rise_delay={offset+31*step} fall_delay={offset+31*step} input_load=1e-15)

* SAMPLERS
asample0 tap0 DIV NULL NULL bit0 nbit0 sampler
asample1 tap1 DIV NULL NULL bit1 nbit1 sampler
asample2 tap2 DIV NULL NULL bit2 nbit2 sampler
asample3 tap3 DIV NULL NULL bit3 nbit3 sampler
asample4 tap4 DIV NULL NULL bit4 nbit4 sampler
asample5 tap5 DIV NULL NULL bit5 nbit5 sampler
asample6 tap6 DIV NULL NULL bit6 nbit6 sampler
asample7 tap7 DIV NULL NULL bit7 nbit7 sampler
asample8 tap8 DIV NULL NULL bit8 nbit8 sampler
asample9 tap9 DIV NULL NULL bit9 nbit9 sampler
asample10 tap10 DIV NULL NULL bit10 nbit10 sampler
asample11 tap11 DIV NULL NULL bit11 nbit11 sampler
asample12 tap12 DIV NULL NULL bit12 nbit12 sampler
asample13 tap13 DIV NULL NULL bit13 nbit13 sampler
asample14 tap14 DIV NULL NULL bit14 nbit14 sampler
asample15 tap15 DIV NULL NULL bit15 nbit15 sampler
asample16 tap16 DIV NULL NULL bit16 nbit16 sampler
asample17 tap17 DIV NULL NULL bit17 nbit17 sampler
asample18 tap18 DIV NULL NULL bit18 nbit18 sampler
asample19 tap19 DIV NULL NULL bit19 nbit19 sampler
asample20 tap20 DIV NULL NULL bit20 nbit20 sampler
asample21 tap21 DIV NULL NULL bit21 nbit21 sampler
asample22 tap22 DIV NULL NULL bit22 nbit22 sampler
asample23 tap23 DIV NULL NULL bit23 nbit23 sampler
asample24 tap24 DIV NULL NULL bit24 nbit24 sampler
asample25 tap25 DIV NULL NULL bit25 nbit25 sampler
asample26 tap26 DIV NULL NULL bit26 nbit26 sampler
asample27 tap27 DIV NULL NULL bit27 nbit27 sampler
asample28 tap28 DIV NULL NULL bit28 nbit28 sampler
asample29 tap29 DIV NULL NULL bit29 nbit29 sampler
asample30 tap30 DIV NULL NULL bit30 nbit30 sampler
asample31 tap31 DIV NULL NULL bit31 nbit31 sampler
asampleref REF DIV NULL NULL bitref nbitref sampler
.model sampler d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 data_load=1e-15 clk_load=1e-15)

* OUTPUT LEVELS
aout [bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 bit10 bit11 bit12 bit13 bit14 bit15 bit16 bit17 bit18 bit19 bit20 bit21 bit22 bit23 bit24 bit25 bit26 bit27 bit28 bit29 bit30 bit31 bitref] [Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 QREF] level
.model level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={edge} t_fall={edge})
.ends tdc_model
