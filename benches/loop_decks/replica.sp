PUFLOC replica level at a fixed code

.include $HEADER
.include $NETLIST
.include $KITCELLS
.include $ROOT/circuits/tdc_rat.sp

.option num_threads=1
.option klu

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
RREXT rext 0 10k                 $ 0.1 % off-chip part
CREXT rext 0 2p                  $ pad, ESD and board
XBIAS rext iref vref ibias vdd 0 bias
XDIODE ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4

* REPLICA
* As after a search: the code under test, the search leg out and the comparator's clock off.
$CODES
XRAT iref rext replica0 replica1 replica2 replica3 search 0 cmp vdd 0 tdc_rat

.control
op
let level = v(iref)
echo "iref = $&level"
.endc

.end
