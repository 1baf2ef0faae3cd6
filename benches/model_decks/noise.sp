PUFLOC model bench: tank noise current at points of the cycle

.include $HEADER
.include $NETLIST
.include $KITCELLS
.include $ROOT/circuits/dco.sp
.include $ROOT/circuits/dco_fine.sp
.include $ROOT/circuits/pufloc.sp

* KLU gives wrong .noise results, so this deck keeps the default solver.
.option num_threads=1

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
XDIVLOAD div 0 0 vdd vdd divtrunk sky130_fd_sc_hd__inv_4
CDIVTRUNK divtrunk 0 40f         $ trunk and four branch inverters
CDIVROUTE div 0 25f              $ top-level route and the sampler's input route

* CODES
$CODES

* TANK HELD AT A POINT OF THE CYCLE
* The sense sources read the current into each tank side, so the noise of
* v(sensep, sensen) is twice the differential Norton current.
VLP $TANKP 0 dc 0.6
VLN $TANKN 0 dc 0.6
HSENSEP sensep 0 VLP 1
HSENSEN sensen 0 VLN 1

* NOISE INPUT
* .noise needs an input with an AC value. This one drives nothing of the oscillator.
VNOISEIN noisein 0 dc 0 ac 1
RNOISEIN noisein 0 1k

.control
$RUNS
.endc

.end
