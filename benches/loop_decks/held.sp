PUFLOC oscillator and divider held at the preset codes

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
* The operating point goes straight to gmin stepping. The first Newton iterations drive the
* buffers' res_xhigh_po far out of its range and print an error, although gmin stepping then
* finds the same point.
.option noopiter
* The same node shunt as the whole deck, where the corner needs one (loop_tools.shunt_option). The
* dividers' dynamic nodes have little more than leakage at DC, so a shunt sets their state at the
* operating point, and the whole deck's first DIV edges follow this run only when both decks agree.
$SHUNT

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VBENCH bench 0 {vdd}
RREXT rext 0 10k                 $ 0.1 % off-chip part
CREXT rext 0 2p                  $ pad, ESD and board
XBIAS rext iref vref ibias vdd 0 bias
CWIBIAS ibias 0 20f              $ bias block to the DCO

* OSCILLATOR AND DIVIDER
XOSC vdd 0 ibias clk_out div band0 band1 band2 band3 band4 band5 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7
+ ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26
+ ft27 ft28 ft29 ft30 fb0 fb1 fb2 fb3 pufloc_osc
CLOAD clk_out 0 200f             $ output load

* DIVIDER LOAD
* The samplers' entry inverter and the routes stand in for tdc_sampler, so that DIV has the edges
* that it has in the whole deck.
XDIVLOAD div 0 0 vdd vdd divtrunk sky130_fd_sc_hd__inv_4
CDIVTRUNK divtrunk 0 40f         $ trunk and four branch inverters
CDIVROUTE div 0 25f              $ top-level route and the sampler's input route

* CODES
* The logic is held in reset in forced mode, so it drives the presets exactly as in the whole deck.
$REFERENCE
VRSTN rstn 0 0
XLOGIC ref div rstn cmp q q q q q q q q q q q q q q q q q q q q q q q q q q q q q q q q q
+ band0 band1 band2 band3 band4 band5 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14
+ ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30 fb0 fb1 fb2
+ fb3 rat0 rat1 rat2 rat3 replica0 replica1 replica2 replica3 search cmpen lock lol calfail vdd 0
+ logic_cosim $LOGIC
VQ q 0 0
VCMP cmp 0 0

* REPLICA
* The replica loads IREF as in the whole deck, which moves the DCO's bias. IREF starts at its level
* for the preset code, because the comparator's input on it takes about 100 ns to charge.
XCMPCK ref cmpen 0 0 vdd vdd cmpck sky130_fd_sc_hd__nor2b_2
XRAT iref rext replica0 replica1 replica2 replica3 search cmpck cmpout vdd 0 tdc_rat
.ic v(iref)=$IREF

* START
* A short current pulse into one side of the tank starts the oscillation.
IKICK 0 xosc.lp pulse(0 100u 0.1n 10p 10p 50p 1)

.tran 5p $STOP 0 5p

.control
set wr_singlescale
set wr_vecnames
run
wrdata held.txt v(clk_out) v(div)
.endc

.end
