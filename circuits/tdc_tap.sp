.subckt tdc_tap P S VDD VSS

* FIRST STAGE
XN1 T P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ strong pull-down sets the low trip point
XP1 T P VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum pull-up

* SECOND STAGE
XN2 S T VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88   $ kit inv_1 pull-down, restores the edge
XP2 S T VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ kit inv_1 pull-up

.ends tdc_tap
