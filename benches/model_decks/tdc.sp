PUFLOC model bench: TDC taps over one reference pulse

.include $HEADER
.include $NETLIST
.include $KITCELLS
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

* REFERENCE AND DIVIDER
* REF is high for half a cycle and then stays low until every tap has cleared. DIV rises once
* every tap has risen, to time the samplers' clock tree.
$REFERENCE
$DIVIDER

* CODES
$CODES

$TDC

.control
set wr_singlescale
set wr_vecnames
option temp = $TEMPERATURE
tran 5p $STOP 0 5p
wrdata $NAME.txt $PROBES
.endc

.end
