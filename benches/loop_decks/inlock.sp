PUFLOC in lock on transistors

.include $HEADER
.include $NETLIST
.include $KITCELLS
.include $ROOT/circuits/dco.sp
.include $ROOT/circuits/dco_fine.sp
.include $ROOT/circuits/tdc_rat.sp
.include $ROOT/circuits/pufloc.sp
.include logic_cosim.sp

.option num_threads=1
.option method=trap
.option klu
* Looser than the defaults, this saves about 7 % of the run and moves DIV edges by under 0.05 ps.
.option vntol=1e-4 abstol=1e-10
* The operating point goes straight to gmin stepping. The first Newton iterations drive the
* buffers' res_xhigh_po far out of its range and print an error, although gmin stepping then
* finds the same point.
.option noopiter
* A conductance of 1 nS from every node to ground at ff only (loop_tools.shunt_option). At ff and
* -40 C with the extracted TDC core, gmin and source stepping both failed, and the transient
* operating point that ngspice then tried had not ended after 100 minutes. The held oscillator run
* (held.sp) carries the same line, because the shunt sets the dividers' state at the operating point.
$SHUNT

* SUPPLIES
* The IP runs from VDD alone, so its current is the supply power; the reference driver has its own.
VDD vdd 0 {vdd}
VBENCH bench 0 {vdd}
RREXT rext 0 10k                 $ 0.1 % off-chip part
CREXT rext 0 2p                  $ pad, ESD and board

* REFERENCE AND RESET
$REFERENCE
* The Verilated logic applies its asynchronous reset only on a clock edge, so RSTN is held low
* past the first edge of each clock that the deck runs.
VRSTN rstn 0 pwl(0 0 $RESET 0 {$RESET + 100p} {vdd})

* PLL
XPLL vdd 0 ref rext clk_out div cmp q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 qref band0 band1 band2 band3
+ band4 band5 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18
+ ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30 fb0 fb1 fb2 fb3 rat0 rat1 rat2
+ rat3 replica0 replica1 replica2 replica3 search cmpen pufloc
CLOAD clk_out 0 200f             $ output load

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

* REPLICA LEVEL
* IREF starts at its level for the preset code, because the comparator's input on it takes about
* 100 ns to charge and moves the DCO's bias meanwhile.
.ic v(xpll.iref)=$IREF

* START
* A short current pulse into one side of the tank starts the oscillation.
IKICK 0 xpll.xosc.lp pulse(0 100u 0.1n 10p 10p 50p 1)

* Only the traces below are kept, which holds the memory of a long run to a few hundred MB.
.save v(clk_out) v(div) v(ref) v(ones) v(fine) v(xlogic.released) i(vdd)
.tran 5p $STOP 0 5p

.control
set wr_singlescale
set wr_vecnames
run
wrdata $TABLE v(clk_out) v(div) v(ref) v(ones) v(fine) v(xlogic.released) i(vdd)
.endc

.end
