PUFLOC TDC taps after a reference edge

.include $HEADER
.include $NETLIST
.include $KITCELLS
.include $ROOT/circuits/tdc_interp.sp
.include $ROOT/circuits/tdc_rat.sp
.include $ROOT/circuits/pufloc.sp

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
* RAT is held at the code under test and DIV stays low, so the taps run free.
$CODES
VDIV divsource 0 0
RDIV divsource div 1k

XTDC vdd 0 ref iref vref div cmp q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17
+ q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 rat0 rat1 rat2 rat3 search pufloc_tdc

.tran 5p $STOP 0 5p

.control
set wr_singlescale
set wr_vecnames
run
wrdata tdc.txt v(ref) $TAPS
.endc

.end
