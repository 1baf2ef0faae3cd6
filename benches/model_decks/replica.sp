PUFLOC model bench: RAT replica against its reference at every code

.include $HEADER
.include $NETLIST
.include $KITCELLS
.include $ROOT/circuits/tdc_rat.sp

.option num_threads=1
.option klu

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
RREXT rext 0 10k                 $ 0.1 % off-chip part
CREXT rext 0 2p                  $ pad, ESD and board
XBIAS rext iref vref ibias vdd 0 bias
XDIODE ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4

* REPLICA
* The comparator's clock is held low, so it stays in reset and loads the
* replica as it does between decisions.
VCK ck 0 0
$REPLICA
$CODES

.control
$RUNS
.endc

.end
