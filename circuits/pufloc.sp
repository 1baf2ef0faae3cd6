.subckt pufloc VDD VSS REF REXT CLK_OUT DIV CMP Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13
+ Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 QREF BAND0 BAND1 BAND2
+ BAND3 BAND4 BAND5 FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FT16
+ FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24 FT25 FT26 FT27 FT28 FT29 FT30 FB0 FB1 FB2 FB3 RAT0
+ RAT1 RAT2 RAT3 REPLICA0 REPLICA1 REPLICA2 REPLICA3 SEARCH CMPEN

* OSCILLATOR AND DIVIDER
XOSC VDD VSS IBIAS CLK_OUT DIV BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 FT0 FT1 FT2 FT3 FT4 FT5 FT6
+ FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FT16 FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24 FT25
+ FT26 FT27 FT28 FT29 FT30 FB0 FB1 FB2 FB3 pufloc_osc

* TDC AND TUNING
XTDC VDD VSS REF IREF REXT DIV CMP Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17
+ Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 QREF RAT0 RAT1 RAT2 RAT3 REPLICA0 REPLICA1
+ REPLICA2 REPLICA3 SEARCH CMPEN pufloc_tdc

* BIAS
XBIAS REXT IREF VREF IBIAS VDD VSS bias

* WIRING
CWIBIAS IBIAS VSS 20f   $ bias block to the DCO
CWDIV DIV VSS 20f       $ divider to the 32 samplers and the logic
.ends pufloc

.subckt pufloc_osc VDD VSS IBIAS CLK_OUT DIV BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 FT0 FT1 FT2 FT3
+ FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FT16 FT17 FT18 FT19 FT20 FT21 FT22 FT23
+ FT24 FT25 FT26 FT27 FT28 FT29 FT30 FB0 FB1 FB2 FB3

* OSCILLATOR
XL LP LN VSS inductor_pi
XDCO LP LN VDD VSS IBIAS RETIMED0 RETIMED1 RETIMED2 SEG0 SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 FT0 FT1
+ FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FT16 FT17 FT18 FT19 FT20 FT21 FT22
+ FT23 FT24 FT25 FT26 FT27 FT28 FT29 FT30 FB0 FB1 FB2 FB3 dco

* BAND RETIMING
* The flip-flops beside the coarse bank take BAND on the local DIV edge, which arrives before
* the logic's own DIV, so BAND is held through their clock edge and reaches the bank one DIV
* cycle after the logic changes it. BAND2..0 pass as they are and BAND5..3 as seven segments,
* every line from its own flip-flop on the same edge.
XRETIME DIV BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 RETIMED0 RETIMED1 RETIMED2 SEG0 SEG1 SEG2 SEG3
+ SEG4 SEG5 SEG6 VDD VSS band_retime

* BUFFERS
* LP feeds the output and LN the divider, so each tank side carries one buffer.
XBUFOUT LP CLK_OUT VDD VSS buffer
XBUFDIV LN CKDIV VDD VSS buffer

* DIVIDER
XDIV2 CKDIV CK2 CK2B VDD VSS div2
XDIV16 CK2 DIV DQ0 DQ1 DQ2 DQ3 VDD VSS ripple16

* WIRING
CWCKDIV CKDIV VSS 5f    $ buffer to div2
CWCK2 CK2 VSS 3f        $ div2 to the first ripple stage
CWBAND0 BAND0 VSS 10f   $ logic to the retiming flip-flops
CWBAND1 BAND1 VSS 10f   $ logic to the retiming flip-flops
CWBAND2 BAND2 VSS 10f   $ logic to the retiming flip-flops
CWBAND3 BAND3 VSS 10f   $ logic to the retiming flip-flops
CWBAND4 BAND4 VSS 10f   $ logic to the retiming flip-flops
CWBAND5 BAND5 VSS 10f   $ logic to the retiming flip-flops
CWDIVRT DIV VSS 5f      $ divider to the retiming clock buffer
CWFT0 FT0 VSS 10f       $ logic to the fine bank
CWFT1 FT1 VSS 10f       $ logic to the fine bank
CWFT2 FT2 VSS 10f       $ logic to the fine bank
CWFT3 FT3 VSS 10f       $ logic to the fine bank
CWFT4 FT4 VSS 10f       $ logic to the fine bank
CWFT5 FT5 VSS 10f       $ logic to the fine bank
CWFT6 FT6 VSS 10f       $ logic to the fine bank
CWFT7 FT7 VSS 10f       $ logic to the fine bank
CWFT8 FT8 VSS 10f       $ logic to the fine bank
CWFT9 FT9 VSS 10f       $ logic to the fine bank
CWFT10 FT10 VSS 10f     $ logic to the fine bank
CWFT11 FT11 VSS 10f     $ logic to the fine bank
CWFT12 FT12 VSS 10f     $ logic to the fine bank
CWFT13 FT13 VSS 10f     $ logic to the fine bank
CWFT14 FT14 VSS 10f     $ logic to the fine bank
CWFT15 FT15 VSS 10f     $ logic to the fine bank
CWFT16 FT16 VSS 10f     $ logic to the fine bank
CWFT17 FT17 VSS 10f     $ logic to the fine bank
CWFT18 FT18 VSS 10f     $ logic to the fine bank
CWFT19 FT19 VSS 10f     $ logic to the fine bank
CWFT20 FT20 VSS 10f     $ logic to the fine bank
CWFT21 FT21 VSS 10f     $ logic to the fine bank
CWFT22 FT22 VSS 10f     $ logic to the fine bank
CWFT23 FT23 VSS 10f     $ logic to the fine bank
CWFT24 FT24 VSS 10f     $ logic to the fine bank
CWFT25 FT25 VSS 10f     $ logic to the fine bank
CWFT26 FT26 VSS 10f     $ logic to the fine bank
CWFT27 FT27 VSS 10f     $ logic to the fine bank
CWFT28 FT28 VSS 10f     $ logic to the fine bank
CWFT29 FT29 VSS 10f     $ logic to the fine bank
CWFT30 FT30 VSS 10f     $ logic to the fine bank
CWFB0 FB0 VSS 10f       $ logic to the fine bank
CWFB1 FB1 VSS 10f       $ logic to the fine bank
CWFB2 FB2 VSS 10f       $ logic to the fine bank
CWFB3 FB3 VSS 10f       $ logic to the fine bank
.ends pufloc_osc

.subckt pufloc_tdc VDD VSS REF IREF REXT DIV CMP Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13
+ Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 QREF RAT0 RAT1 RAT2 RAT3
+ REPLICA0 REPLICA1 REPLICA2 REPLICA3 SEARCH CMPEN

* TDC
XSTART REF VSS VSS VDD VDD START sky130_fd_sc_hd__buf_4  $ drives the first line cell and its wire
XCORE START RAT0 RAT1 RAT2 RAT3 RATB0 RATB1 RATB2 RATB3 S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 VDD VSS tdc_core
XSAMPLER S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31
+ START DIV Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 QREF VDD VSS tdc_sampler

* LEG SWITCH DRIVERS
* A leg is on when its RAT bit is 0, so the nfet gates take the inverted bit.
XRATB0 RAT0 VSS VSS VDD VDD RATB0 sky130_fd_sc_hd__inv_1   $ static level, seven nfet gates
XRATB1 RAT1 VSS VSS VDD VDD RATB1 sky130_fd_sc_hd__inv_1   $ static level, seven nfet gates
XRATB2 RAT2 VSS VSS VDD VDD RATB2 sky130_fd_sc_hd__inv_1   $ static level, seven nfet gates
XRATB3 RAT3 VSS VSS VDD VDD RATB3 sky130_fd_sc_hd__inv_1   $ static level, seven nfet gates

* RESISTOR TUNING
* The comparator is clocked by the inverted reference, so it decides at the falling REF edge and
* CMP has settled half a cycle before rat_ctrl samples it on the rising edge. With CMPEN low
* the clock rests low, which holds the StrongARM in reset and CMP at its last decision.
* CMPEN changes just after a rising REF edge, while REF is high, so the gate cannot glitch.
XCMPCK REF CMPEN VSS VSS VDD VDD CMPCK sky130_fd_sc_hd__nor2b_2  $ NOT REF AND CMPEN, drives the comparator's clock inverter
XRAT IREF REXT REPLICA0 REPLICA1 REPLICA2 REPLICA3 SEARCH CMPCK CMP VDD VSS tdc_rat

* WIRING
CWREF REF VSS 5f        $ pad to the two reference gates
CWSTART START VSS 5f    $ reference buffer to the line
CWCMPCK CMPCK VSS 10f   $ across the TDC to the replica
CWCMP CMP VSS 10f       $ comparator to the logic
CWSEARCH SEARCH VSS 10f $ logic to the replica
CWCMPEN CMPEN VSS 5f    $ logic to the clock gate
CWREXT REXT VSS 20f     $ REXT pad to the comparator
CWRAT0 RAT0 VSS 10f     $ logic to the interpolator
CWRAT1 RAT1 VSS 10f     $ logic to the interpolator
CWRAT2 RAT2 VSS 10f     $ logic to the interpolator
CWRAT3 RAT3 VSS 10f     $ logic to the interpolator
CWRATB0 RATB0 VSS 10f   $ driver to the seven strings
CWRATB1 RATB1 VSS 10f   $ driver to the seven strings
CWRATB2 RATB2 VSS 10f   $ driver to the seven strings
CWRATB3 RATB3 VSS 10f   $ driver to the seven strings
CWREPLICA0 REPLICA0 VSS 10f   $ logic to the replica
CWREPLICA1 REPLICA1 VSS 10f   $ logic to the replica
CWREPLICA2 REPLICA2 VSS 10f   $ logic to the replica
CWREPLICA3 REPLICA3 VSS 10f   $ logic to the replica
CWQ0 Q0 VSS 5f          $ sampler to the logic
CWQ1 Q1 VSS 5f          $ sampler to the logic
CWQ2 Q2 VSS 5f          $ sampler to the logic
CWQ3 Q3 VSS 5f          $ sampler to the logic
CWQ4 Q4 VSS 5f          $ sampler to the logic
CWQ5 Q5 VSS 5f          $ sampler to the logic
CWQ6 Q6 VSS 5f          $ sampler to the logic
CWQ7 Q7 VSS 5f          $ sampler to the logic
CWQ8 Q8 VSS 5f          $ sampler to the logic
CWQ9 Q9 VSS 5f          $ sampler to the logic
CWQ10 Q10 VSS 5f        $ sampler to the logic
CWQ11 Q11 VSS 5f        $ sampler to the logic
CWQ12 Q12 VSS 5f        $ sampler to the logic
CWQ13 Q13 VSS 5f        $ sampler to the logic
CWQ14 Q14 VSS 5f        $ sampler to the logic
CWQ15 Q15 VSS 5f        $ sampler to the logic
CWQ16 Q16 VSS 5f        $ sampler to the logic
CWQ17 Q17 VSS 5f        $ sampler to the logic
CWQ18 Q18 VSS 5f        $ sampler to the logic
CWQ19 Q19 VSS 5f        $ sampler to the logic
CWQ20 Q20 VSS 5f        $ sampler to the logic
CWQ21 Q21 VSS 5f        $ sampler to the logic
CWQ22 Q22 VSS 5f        $ sampler to the logic
CWQ23 Q23 VSS 5f        $ sampler to the logic
CWQ24 Q24 VSS 5f        $ sampler to the logic
CWQ25 Q25 VSS 5f        $ sampler to the logic
CWQ26 Q26 VSS 5f        $ sampler to the logic
CWQ27 Q27 VSS 5f        $ sampler to the logic
CWQ28 Q28 VSS 5f        $ sampler to the logic
CWQ29 Q29 VSS 5f        $ sampler to the logic
CWQ30 Q30 VSS 5f        $ sampler to the logic
CWQ31 Q31 VSS 5f        $ sampler to the logic
CWQREF QREF VSS 5f      $ sampler to the logic
.ends pufloc_tdc
