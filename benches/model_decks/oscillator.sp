PUFLOC model bench: oscillator at stepped codes

.include $HEADER
.include $NETLIST
.include $KITCELLS
.include $ROOT/circuits/dco.sp
.include $ROOT/circuits/dco_fine.sp
.include $ROOT/circuits/pufloc.sp

.option num_threads=1
.option method=trap
.option klu

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VBENCH bench 0 {vdd}
RREXT rext 0 10k                 $ 0.1 % off-chip part
CREXT rext 0 2p                  $ pad, ESD and board
XBIAS rext iref vref ibias vdd 0 bias
CWIBIAS ibias 0 20f              $ bias block to the DCO
XRREP iref 0 0 sky130_fd_pr__res_high_po w=1 l=6.8      $ the replica stack that the search tunes to 2.54 kohm
XCREP iref 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11       $ the replica's 0.25 pF

* OSCILLATOR
$OSCILLATOR
CLOAD clk_out 0 200f             $ output load

* DIVIDER LOAD
* The samplers' entry inverter and the routes stand in for tdc_sampler.
XDIVLOAD div 0 0 vdd vdd divtrunk sky130_fd_sc_hd__inv_4
CDIVTRUNK divtrunk 0 40f         $ trunk and four branch inverters
CDIVROUTE div 0 25f              $ top-level route and the sampler's input route

* CODES
$CODES

* START AND KICKS
IKICK 0 $TANKP pulse(0 100u 0.1n 10p 10p 50p 1)
$KICKS

.control
set wr_singlescale
set wr_vecnames
$RUNS
.endc

.end
