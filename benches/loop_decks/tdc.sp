PUFLOC TDC taps and samplers after reference edges

.include $HEADER
.include $NETLIST
.include $KITCELLS
.include $ROOT/circuits/tdc_rat.sp
.include $ROOT/circuits/pufloc.sp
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

* REFERENCE
$REFERENCE

* CODES AND DIVIDER
* RAT and REPLICA are held at the code under test and the comparator's clock is off.
$CODES
$DIVIDER

XTDC vdd 0 ref iref rext div cmp q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17
+ q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 qref rat0 rat1 rat2 rat3 replica0 replica1
+ replica2 replica3 search cmpen pufloc_tdc

* LOGIC
* Held in reset, it loads REF, DIV and Q as in the whole deck. Its outputs go nowhere.
VRSTN rstn 0 0
XLOGIC ref div rstn cmp q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 qref lb0 lb1 lb2 lb3 lb4 lb5 lt0 lt1 lt2 lt3 lt4
+ lt5 lt6 lt7 lt8 lt9 lt10 lt11 lt12 lt13 lt14 lt15 lt16 lt17 lt18 lt19 lt20 lt21 lt22 lt23
+ lt24 lt25 lt26 lt27 lt28 lt29 lt30 lf0 lf1 lf2 lf3 lr0 lr1 lr2 lr3 lp0 lp1 lp2 lp3 ls lc ll
+ lo lx vdd 0 logic_cosim

* OBSERVED WORD
bones ones 0 v = ( v(q0) + v(q1) + v(q2) + v(q3) + v(q4) + v(q5) + v(q6) + v(q7) + v(q8) +
+ v(q9) + v(q10) + v(q11) + v(q12) + v(q13) + v(q14) + v(q15) + v(q16) + v(q17) + v(q18) +
+ v(q19) + v(q20) + v(q21) + v(q22) + v(q23) + v(q24) + v(q25) + v(q26) + v(q27) + v(q28) +
+ v(q29) + v(q30) + v(q31))/{vdd}

.tran 5p $STOP 0 5p

.control
set wr_singlescale
set wr_vecnames
run
wrdata $TABLE v(ref) v(div) v(ones) v(q16) $TAPS
.endc

.end
