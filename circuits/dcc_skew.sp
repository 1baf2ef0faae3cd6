.subckt dcc_skew IN OUT DCC0 DCC1 DCC2 DCC3 DCC4 VDD VSS

* CODE DRIVERS
* One kit buffer a bit drives both switches of its legs, so a set bit adds a
* pull-down leg and removes the matching pull-up leg.
XB0 DCC0 VSS VSS VDD VDD CT0 sky130_fd_sc_hd__buf_1   $ static level, one leg pair
XB1 DCC1 VSS VSS VDD VDD CT1 sky130_fd_sc_hd__buf_1   $ static level, two leg pairs
XB2 DCC2 VSS VSS VDD VDD CT2 sky130_fd_sc_hd__buf_1   $ static level, four leg pairs
XB3 DCC3 VSS VSS VDD VDD CT3 sky130_fd_sc_hd__buf_1   $ static level, eight leg pairs
XB4 DCC4 VSS VSS VDD VDD CT4 sky130_fd_sc_hd__buf_1   $ static level, sixteen leg pairs

* SKEW INVERTER
* The fixed pair sets the delay at mid code. A higher code moves strength from
* the pull-up to the pull-down legs, so SK falls sooner, rises later and OUT
* stays high longer. The sum of legs stays 31 units at every code, which keeps
* the step near 0.4 % of the period at tt.
XN0 SK IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10   $ same unit as the buffer, fan-out 1.8 into the driver
XP0 SK IN VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=10 mult=10     $ same ratio as the buffer

* PULL-DOWN LEGS
* Long weak input devices give about 0.4 % a unit at tt; the switch sits at
* the rail and is twice as wide, so it barely adds to the leg's resistance.
XNI0 SK IN NS0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42        $ one unit
XNS0 NS0 CT0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ switch
XNI1 SK IN NS1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2     $ two units
XNS1 NS1 CT1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2       $ switch
XNI2 SK IN NS2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4     $ four units
XNS2 NS2 CT2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4       $ switch
XNI3 SK IN NS3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8     $ eight units
XNS3 NS3 CT3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8       $ switch
XNI4 SK IN NS4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 mult=16   $ sixteen units
XNS4 NS4 CT4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16     $ switch

* PULL-UP LEGS
* A pfet switch is on while its bit is low.
XPI0 SK IN PS0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ one unit, a little stronger than the nfet unit
XPS0 PS0 CT0 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58           $ switch
XPI1 SK IN PS1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2     $ two units
XPS1 PS1 CT1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=2 mult=2   $ switch
XPI2 SK IN PS2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4     $ four units
XPS2 PS2 CT2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=4 mult=4   $ switch
XPI3 SK IN PS3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8     $ eight units
XPS3 PS3 CT3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=8 mult=8   $ switch
XPI4 SK IN PS4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16   $ sixteen units
XPS4 PS4 CT4 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=16 mult=16 $ switch

* OUTPUT DRIVER
XN4 OUT SK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=18 mult=18  $ the buffer's last stage, 200 fF at 4.4 GHz
XP4 OUT SK VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=18 mult=18    $ same ratio

* WIRE LOADS
CWSK SK VSS 4f          $ legs to the output driver
.ends dcc_skew
