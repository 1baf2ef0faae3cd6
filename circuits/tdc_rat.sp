.subckt tdc_rat IREF REXT REPLICA0 REPLICA1 REPLICA2 REPLICA3 SEARCH CK CMP VDD VSS

* CODE DRIVERS
* The nfet gates of the legs take the inverted bit and the pfet gates the
* true bit, buffered once more, as in the interpolator.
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
* Thirteen copies of the tuned string in series carry 63/16 of the REXT
* current. The target sits between code 0000 at ss and 125 C and code 1111
* with the search leg at ff and -40 C, the two ends of the kit's spread.
* Each copy has its pass gates at its lower end, and its taps are left open.
XS0 IREF C1 T0_1 T0_2 T0_3 T0_4 T0_5 T0_6 T0_7 R0 R1 R2 R3 RB0 RB1 RB2 RB3 VDD VSS tdc_segment
XS1 C1 C2 T1_1 T1_2 T1_3 T1_4 T1_5 T1_6 T1_7 R0 R1 R2 R3 RB0 RB1 RB2 RB3 VDD VSS tdc_segment
XS2 C2 C3 T2_1 T2_2 T2_3 T2_4 T2_5 T2_6 T2_7 R0 R1 R2 R3 RB0 RB1 RB2 RB3 VDD VSS tdc_segment
XS3 C3 C4 T3_1 T3_2 T3_3 T3_4 T3_5 T3_6 T3_7 R0 R1 R2 R3 RB0 RB1 RB2 RB3 VDD VSS tdc_segment
XS4 C4 C5 T4_1 T4_2 T4_3 T4_4 T4_5 T4_6 T4_7 R0 R1 R2 R3 RB0 RB1 RB2 RB3 VDD VSS tdc_segment
XS5 C5 C6 T5_1 T5_2 T5_3 T5_4 T5_5 T5_6 T5_7 R0 R1 R2 R3 RB0 RB1 RB2 RB3 VDD VSS tdc_segment
XS6 C6 C7 T6_1 T6_2 T6_3 T6_4 T6_5 T6_6 T6_7 R0 R1 R2 R3 RB0 RB1 RB2 RB3 VDD VSS tdc_segment
XS7 C7 C8 T7_1 T7_2 T7_3 T7_4 T7_5 T7_6 T7_7 R0 R1 R2 R3 RB0 RB1 RB2 RB3 VDD VSS tdc_segment
XS8 C8 C9 T8_1 T8_2 T8_3 T8_4 T8_5 T8_6 T8_7 R0 R1 R2 R3 RB0 RB1 RB2 RB3 VDD VSS tdc_segment
XS9 C9 C10 T9_1 T9_2 T9_3 T9_4 T9_5 T9_6 T9_7 R0 R1 R2 R3 RB0 RB1 RB2 RB3 VDD VSS tdc_segment
XS10 C10 C11 T10_1 T10_2 T10_3 T10_4 T10_5 T10_6 T10_7 R0 R1 R2 R3 RB0 RB1 RB2 RB3 VDD VSS tdc_segment
XS11 C11 C12 T11_1 T11_2 T11_3 T11_4 T11_5 T11_6 T11_7 R0 R1 R2 R3 RB0 RB1 RB2 RB3 VDD VSS tdc_segment
XS12 C12 BOTTOM T12_1 T12_2 T12_3 T12_4 T12_5 T12_6 T12_7 R0 R1 R2 R3 RB0 RB1 RB2 RB3 VDD VSS tdc_segment

* TARGET TRIM
* Four copies of eighth 0 in parallel (0.18 % of the replica) stay below the
* stack in every comparison, which lowers its target to 195.0 ohm a string,
* between two steps of the mirror's units.
XRT0 BOTTOM LEG VSS sky130_fd_pr__res_high_po w=32.63 l=0.51   $ same as eighth 0 of the string
XRT1 BOTTOM LEG VSS sky130_fd_pr__res_high_po w=32.63 l=0.51   $ same as eighth 0 of the string
XRT2 BOTTOM LEG VSS sky130_fd_pr__res_high_po w=32.63 l=0.51   $ same as eighth 0 of the string
XRT3 BOTTOM LEG VSS sky130_fd_pr__res_high_po w=32.63 l=0.51   $ same as eighth 0 of the string

* SEARCH LEG
* A copy of the string's eighth 4 is 1.17 % of the replica at tt. It acts
* larger, because lifting the stack by its drop also raises the pass gates'
* resistance, up to 1.9 % of the replica at ss and -40 C for a 1.44 % leg.
XRL LEG VSS VSS sky130_fd_pr__res_high_po w=19.73 l=0.51   $ same as eighth 4 of the string
XNL LEG SEARCHB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.83 l=0.15 ad=0.82 as=0.82 pd=6.24 ps=6.24 m=128 mult=128  $ 2 ohm, 0.08 % of the replica
XCREP IREF VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11    $ 0.25 pF against the latch's kick

* COMPARATOR
* The replica is compared with the REXT pin itself, not with VREF, so the
* offset of the bias OTA drops out. CMP is high when the replica is above REXT.
XCMP IREF REXT CK CMP VDD VSS comparator

* WIRING
CWIREF IREF VSS 20f       $ IREF route from the bias block
CWREXT REXT VSS 20f       $ route from the REXT pad
CWC1 C1 VSS 2f         $ strap between copies
CWC2 C2 VSS 2f         $ strap between copies
CWC3 C3 VSS 2f         $ strap between copies
CWC4 C4 VSS 2f         $ strap between copies
CWC5 C5 VSS 2f         $ strap between copies
CWC6 C6 VSS 2f         $ strap between copies
CWC7 C7 VSS 2f         $ strap between copies
CWC8 C8 VSS 2f         $ strap between copies
CWC9 C9 VSS 2f         $ strap between copies
CWC10 C10 VSS 2f         $ strap between copies
CWC11 C11 VSS 2f         $ strap between copies
CWC12 C12 VSS 2f         $ strap between copies
CWBOT BOTTOM VSS 5f       $ strap to the trim
CWLEG LEG VSS 5f          $ strap to the search leg
CWCODE0 R0 VSS 10f        $ gate line along 13 copies
CWCODE1 R1 VSS 10f        $ gate line along 13 copies
CWCODE2 R2 VSS 10f        $ gate line along 13 copies
CWCODE3 R3 VSS 10f        $ gate line along 13 copies
CWCODEB0 RB0 VSS 10f       $ gate line along 13 copies
CWCODEB1 RB1 VSS 10f       $ gate line along 13 copies
CWCODEB2 RB2 VSS 10f       $ gate line along 13 copies
CWCODEB3 RB3 VSS 10f       $ gate line along 13 copies
CWSEARCH SEARCHB VSS 3f   $ gate wire along the 128 fingers
.ends tdc_rat
