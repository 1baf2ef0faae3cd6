.subckt tdc_rat IREF VREF RAT0 RAT1 RAT2 RAT3 SEARCH CK CMP VDD VSS

* CODE DRIVERS
* Each bit is inverted once for the nfet gates and again for the pfet gates,
* so the pass gates see the same levels as in the interpolator.
XIB0 RAT0 VSS VSS VDD VDD RB0 sky130_fd_sc_hd__inv_1      $ static level, smallest cell
XIB1 RAT1 VSS VSS VDD VDD RB1 sky130_fd_sc_hd__inv_1      $ static level, smallest cell
XIB2 RAT2 VSS VSS VDD VDD RB2 sky130_fd_sc_hd__inv_1      $ static level, smallest cell
XIB3 RAT3 VSS VSS VDD VDD RB3 sky130_fd_sc_hd__inv_1      $ static level, smallest cell
XIT0 RB0 VSS VSS VDD VDD R0 sky130_fd_sc_hd__inv_1        $ static level, smallest cell
XIT1 RB1 VSS VSS VDD VDD R1 sky130_fd_sc_hd__inv_1        $ static level, smallest cell
XIT2 RB2 VSS VSS VDD VDD R2 sky130_fd_sc_hd__inv_1        $ static level, smallest cell
XIT3 RB3 VSS VSS VDD VDD R3 sky130_fd_sc_hd__inv_1        $ static level, smallest cell
XISB SEARCH VSS VSS VDD VDD SEARCHB sky130_fd_sc_hd__inv_1    $ static level, smallest cell

* REPLICA
* The main resistor is at the top, so the legs and their switches sit near
* VSS, where the segment's switch sizing keeps the code law.
XSEG IREF BOTTOM R0 R1 R2 R3 RB0 RB1 RB2 RB3 VDD VSS tdc_segment
XRLH BOTTOM NLEG VSS sky130_fd_pr__res_high_po w=11.5 l=6.32 m=2    $ half of leg 0, 108 ohm
XRLX NLEG VSS VSS sky130_fd_pr__res_xhigh_po w=28 l=0.637 m=2        $ half of leg 0, 27 ohm
XNL BOTTOM SEARCHB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.83 l=0.15 ad=0.82 as=0.82 pd=6.24 ps=6.24 m=32 mult=32  $ 8 ohm at full drive, 6 % of the half-step leg
XCREP IREF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22    $ 1 pF against kickback, 10 ns with the replica

* COMPARATOR
* INP is the replica, so CMP is high when the replica resistance is high.
XCMP IREF VREF CK CMP VDD VSS comparator

* WIRING
CWIREF IREF VSS 10f       $ IREF route from the bias block
CWVREF VREF VSS 10f       $ VREF route from the bias block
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
