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
VRSTN rstn 0 pwl(0 0 $RESET 0 {$RESET + 100p} {vdd})

* REPLICA
* Clocked as in pufloc_tdc, by the inverted reference.
XCMPCK ref 0 0 vdd vdd cmpck sky130_fd_sc_hd__inv_2
XRAT iref vref rat0 rat1 rat2 rat3 search cmpck cmp vdd 0 tdc_rat
CWCMPCK cmpck 0 10f              $ across the TDC to the replica
CWCMP cmp 0 10f                  $ comparator to the logic
CWSEARCH search 0 10f            $ logic to the replica
CWRAT0 rat0 0 15f                $ logic to the interpolator and the replica
CWRAT1 rat1 0 15f                $ logic to the interpolator and the replica
CWRAT2 rat2 0 15f                $ logic to the interpolator and the replica
CWRAT3 rat3 0 15f                $ logic to the interpolator and the replica

* LOGIC
* DIV is held low and the TDC word is all zeros, since only the search runs here.
VDIV div 0 0
VQ q 0 0
XLOGIC ref div rstn cmp q q q q q q q q q q q q q q q q q q q q q q q q q q q q q q q q
+ band0 band1 band2 band3 band4 band5 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12
+ ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30 fb0
+ fb1 fb2 fb3 rat0 rat1 rat2 rat3 search calfail ratdone vdd 0 logic_cosim
+ rat_preset=8 run_rat=1

brat ratcode 0 v = (v(rat0) + 2*v(rat1) + 4*v(rat2) + 8*v(rat3))/{vdd}

.tran 5p $STOP 0 50p

.control
set wr_singlescale
set wr_vecnames
run
wrdata rat.txt v(ratcode) v(ratdone) v(calfail) v(search)
.endc

.end
