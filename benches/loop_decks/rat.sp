PUFLOC resistor tuning search through the logic

.include $HEADER
.include $NETLIST
.include $KITCELLS
.include $ROOT/circuits/tdc_rat.sp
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

* REFERENCE AND RESET
$REFERENCE
* The Verilated logic applies its asynchronous reset only on a clock edge, so RSTN is held low
* past the first edge of each clock that the deck runs.
VRSTN rstn 0 pwl(0 0 $RESET 0 {$RESET + 100p} {vdd})

* REPLICA
* Clocked as in pufloc_tdc, by the inverted reference while CMPEN is high.
XCMPCK ref cmpen 0 0 vdd vdd cmpck sky130_fd_sc_hd__nor2b_2
XRAT iref rext replica0 replica1 replica2 replica3 search cmpck cmp vdd 0 tdc_rat
CWCMPCK cmpck 0 10f              $ across the TDC to the replica
CWCMP cmp 0 10f                  $ comparator to the logic
CWSEARCH search 0 10f            $ logic to the replica
CWCMPEN cmpen 0 5f               $ logic to the clock gate
CWREXT rext 0 20f                $ REXT pad to the comparator
CWRAT0 rat0 0 10f                $ logic to the interpolator
CWRAT1 rat1 0 10f                $ logic to the interpolator
CWRAT2 rat2 0 10f                $ logic to the interpolator
CWRAT3 rat3 0 10f                $ logic to the interpolator
CWREPLICA0 replica0 0 10f        $ logic to the replica
CWREPLICA1 replica1 0 10f        $ logic to the replica
CWREPLICA2 replica2 0 10f        $ logic to the replica
CWREPLICA3 replica3 0 10f        $ logic to the replica

* LOGIC
* The logic runs its own sequence. DIV is held low and the TDC word is all zeros, so after the
* search it stops for want of divider edges, which does not touch the tuned code.
VDIV div 0 0
VQ q 0 0
XLOGIC ref div rstn cmp q q q q q q q q q q q q q q q q q q q q q q q q q q q q q q q q q
+ band0 band1 band2 band3 band4 band5 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12
+ ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30 fb0
+ fb1 fb2 fb3 rat0 rat1 rat2 rat3 replica0 replica1 replica2 replica3 search cmpen lock lol
+ calfail vdd 0 logic_cosim mode=0

brat ratcode 0 v = (v(rat0) + 2*v(rat1) + 4*v(rat2) + 8*v(rat3))/{vdd}

* END OF THE SEARCH
* OPENED climbs 1 V a nanosecond while CMPEN is high and then holds, and CLOSED climbs 1 V a
* nanosecond once CMPEN has fallen after that. The search ends 0.4 to 0.8 us into the 1.2 us, so
* the run stops 20 ns after it, and the bench reads the code 16 ns after it.
bopened 0 opened i = v(cmpen) > {vdd/2} ? 1e-9 : -1e-12*v(opened)
copened opened 0 1e-18
bclosed 0 closed i = (v(opened) > 1 && v(cmpen) < {vdd/2}) ? 1e-9 : -1e-6*v(closed)
cclosed closed 0 1e-18

.tran 5p $STOP 0 50p

.control
set wr_singlescale
set wr_vecnames
stop when v(closed) > 20
run
wrdata rat.txt v(ratcode) v(cmpen) v(calfail) v(search)
.endc

.end
