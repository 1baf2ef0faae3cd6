.subckt buffer IN OUT VDD VSS

* SELF-BIASED INPUT STAGE
* The regular nfet and pfet together need more than 1.71 V at the trip point at
* ss and -40 C, so the input stage uses the lvt nfet. The feedback resistor holds
* the stage at its own trip point, and later stages of the same ratio follow it.
XCC IN A sky130_fd_pr__cap_mim_m3_1 w=8 l=8                                    $ 130 fF, passes 80 % of the tank swing
XRF A B VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3.5                            $ about 20 kohm, 3 ns with XCC
XN1 B A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4   $ gain at 4.4 GHz, ss and -40 C
XP1 B A VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=4 mult=4     $ trip point near mid-supply

* TAPERED CHAIN
XN2 C B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 mult=6   $ fan-out 1.5
XP2 C B VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=6 mult=6     $ same ratio as XP1
XN3 D C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10  $ fan-out 1.7
XP3 D C VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=10 mult=10    $ same ratio
XN4 OUT D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=18 mult=18  $ 200 fF at 4.4 GHz
XP4 OUT D VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=18 mult=18  $ same ratio

* WIRE LOADS
CWA A VSS 1f            $ local wire
CWB B VSS 1f            $ local wire
CWC C VSS 2f            $ local wire
CWD D VSS 4f            $ wire to the output stage
.ends buffer
