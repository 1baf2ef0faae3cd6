.subckt tdc_rat IREF REXT REPLICA0 REPLICA1 REPLICA2 REPLICA3 SEARCH CK CMP VDD VSS

* CODE DRIVERS
* Each bit is inverted once for the nfet gates and again for the pfet gates,
* so the pass gates see the same levels as in the interpolator.
XIB0 REPLICA0 VSS VSS VDD VDD RB0 sky130_fd_sc_hd__inv_1  $ static level, smallest cell
XIB1 REPLICA1 VSS VSS VDD VDD RB1 sky130_fd_sc_hd__inv_1  $ static level, smallest cell
XIB2 REPLICA2 VSS VSS VDD VDD RB2 sky130_fd_sc_hd__inv_1  $ static level, smallest cell
XIB3 REPLICA3 VSS VSS VDD VDD RB3 sky130_fd_sc_hd__inv_1  $ static level, smallest cell
XIT0 RB0 VSS VSS VDD VDD R0 sky130_fd_sc_hd__inv_1        $ static level, smallest cell
XIT1 RB1 VSS VSS VDD VDD R1 sky130_fd_sc_hd__inv_1        $ static level, smallest cell
XIT2 RB2 VSS VSS VDD VDD R2 sky130_fd_sc_hd__inv_1        $ static level, smallest cell
XIT3 RB3 VSS VSS VDD VDD R3 sky130_fd_sc_hd__inv_1        $ static level, smallest cell
XISB SEARCH VSS VSS VDD VDD SEARCHB sky130_fd_sc_hd__inv_1    $ static level, smallest cell

* REPLICA
* The main resistor is at the top, so the legs and their switches sit near
* VSS, where the segment's switch sizing keeps the code law.
XSEG IREF BOTTOM R0 R1 R2 R3 RB0 RB1 RB2 RB3 VDD VSS tdc_segment
XRL BOTTOM VSS VSS sky130_fd_pr__res_high_po w=11.5 l=8.24 m=2 mult=2    $ two copies of leg 0 in parallel, 135 ohm
XNL BOTTOM SEARCHB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.83 l=0.15 ad=0.82 as=0.82 pd=6.24 ps=6.24 m=32 mult=32  $ 8 ohm at full drive, 6 % of the half-step leg
XCREP IREF VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11    $ 0.25 pF, 8 ns with the replica and the preamplifier's gates

* COMPARATOR
* The replica is compared with the REXT pin itself, not with VREF, so the
* offset of the bias OTA drops out. CMP is high when the replica is above REXT.
* The latch still kicks both inputs a little through the preamplifier. Without
* XCREP the replica node moved further than the pad and the comparator tripped
* up to 4 mV off. The decision that the search uses is made 3.5 REF cycles after
* a code change, so the node is kept small. With 2 pF on it the search ran on
* past the nearest code in a quarter of the samples.
XCMP IREF REXT CK CMP VDD VSS comparator

* WIRING
CWIREF IREF VSS 10f       $ IREF route from the bias block
CWREXT REXT VSS 20f       $ route from the REXT pad
CWBOT BOTTOM VSS 2f       $ strap to the search leg
CWCODE0 R0 VSS 2f         $ local gate wire
CWCODE1 R1 VSS 2f         $ local gate wire
CWCODE2 R2 VSS 2f         $ local gate wire
CWCODE3 R3 VSS 2f         $ local gate wire
CWCODEB0 RB0 VSS 2f       $ local gate wire
CWCODEB1 RB1 VSS 2f       $ local gate wire
CWCODEB2 RB2 VSS 2f       $ local gate wire
CWCODEB3 RB3 VSS 2f       $ local gate wire
CWSEARCH SEARCHB VSS 3f   $ gate wire along the 32 fingers
.ends tdc_rat
