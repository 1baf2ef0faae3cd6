PUFLOC loop settling on a behavioural oscillator and divider
* Behavioural oscillator and divider fitted at this corner; the TDC, its tuning, the bias and the logic are the design

.include $HEADER
.include $NETLIST
.include $KITCELLS
.include $ROOT/circuits/tdc_rat.sp
.include $ROOT/circuits/pufloc.sp
.include $ROOT/benches/behavioural/dco_model.sp
.include $ROOT/benches/behavioural/div_model.sp
.include logic_cosim.sp

.option num_threads=1
.option method=trap
.option klu

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VBENCH bench 0 {vdd}
RREXT rext 0 10k                 $ 0.1 % off-chip part
CREXT rext 0 2p                  $ pad, ESD and board
XBIAS rext iref vref ibias vdd 0 bias
XDIODE ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
CWIBIAS ibias 0 20f              $ bias block to the DCO

* REFERENCE AND RESET
$REFERENCE
* The Verilated logic applies its asynchronous reset only on a clock edge, so RSTN is held low
* past the first edge of each clock that the deck runs.
VRSTN rstn 0 pwl(0 0 $RESET 0 {$RESET + 100p} {vdd})

* TDC AND TUNING
XTDC vdd 0 ref iref rext div cmp q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17
+ q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 qref rat0 rat1 rat2 rat3 replica0 replica1
+ replica2 replica3 search cmpen pufloc_tdc
CWDIV div 0 20f                  $ divider to the 32 samplers and the logic

* OSCILLATOR AND DIVIDER MODELS
* The model holds 32 times the reference until RUN rises, shortly before the first tracked sample,
* so the loop meets the start phase that the bench places.
$RUN
XDCO ck run 0 band0 band1 band2 band3 band4 band5 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9
+ ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28
+ ft29 ft30 fb0 fb1 fb2 fb3 dco_model
+ $DCO_MODEL
XDIV ck divd div div_model $DIV_MODEL

* LOGIC
XLOGIC ref div rstn cmp q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 qref band0 band1 band2 band3 band4 band5 ft0
+ ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21
+ ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30 fb0 fb1 fb2 fb3 rat0 rat1 rat2 rat3 replica0
+ replica1 replica2 replica3 search cmpen lock lol calfail vdd 0 logic_cosim
+ $LOGIC

* OBSERVED CODES
bones ones 0 v = ( v(q0) + v(q1) + v(q2) + v(q3) + v(q4) + v(q5) + v(q6) + v(q7) + v(q8) +
+ v(q9) + v(q10) + v(q11) + v(q12) + v(q13) + v(q14) + v(q15) + v(q16) + v(q17) + v(q18) +
+ v(q19) + v(q20) + v(q21) + v(q22) + v(q23) + v(q24) + v(q25) + v(q26) + v(q27) + v(q28) +
+ v(q29) + v(q30) + v(q31))/{vdd}
bfine fine 0 v = ( 1*v(xlogic.fine0) + 2*v(xlogic.fine1) + 4*v(xlogic.fine2) +
+ 8*v(xlogic.fine3) + 16*v(xlogic.fine4) + 32*v(xlogic.fine5) + 64*v(xlogic.fine6) +
+ 128*v(xlogic.fine7) + 256*v(xlogic.fine8))/{vdd}

* LOCK TIMER
* The node climbs 1 V for each nanosecond that LOCK has been high and drops to zero when it falls,
* so the run can stop once lock has been held.
bheld 0 held i = v(lock) > {vdd/2} ? 1e-9 : -1e-6*v(held)
cheld held 0 1e-18

.tran 50p $STOP 0 $STEP

.control
set wr_singlescale
set wr_vecnames
stop when v(held) > $HELD
run
wrdata settling.txt v(div) v(ref) v(ones) v(fine) v(xlogic.released) v(lock) v(lol) v(held)
.endc

.end
