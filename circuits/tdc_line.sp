.subckt tdc_line START D0 D1 D2 D3 D4 RAT0 RAT1 RAT2 RAT3 RATB0 RATB1 RATB2 RATB3 VDD VSS

* Every cell is a skewed inverter pair. The first inverter trips at about 0.7 V
* and the second charges its node slowly, so each D edge lasts about two cells
* and the interpolator sees overlapping ramps.
* A launch stage and a leading cell come before D0, and two trailing cells follow
* D4, each with a copy of the interpolator string, so D0 and D4 are loaded and
* driven like the inner nodes. Keep the dummy strings equal to tdc_interp.

* LAUNCH STAGE
XNL1 NL START VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=6 mult=6     $ three cells wide, DM has no string pulling it up
XPL1 NL START VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78 m=3 mult=3     $ same skew as the cells
XNL2 DM NL VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=6 mult=6         $ three cells wide
XPL2 DM NL VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=18 mult=18      $ three cells wide

* LEAD CELL
XNA0 MA DM VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2      $ 12 um against 2.6 um sets the low trip point
XPA0 MA DM VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78           $ weak pull-up, falling D edges are not timed
XNB0 D0 MA VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=2 mult=2         $ resets the node and the strings
XPB0 D0 MA VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=6 mult=6       $ 21 um sets the rising ramp and the cell delay

* CELLS 1 TO 4
XNA1 M1 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2      $ low trip point
XPA1 M1 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78           $ weak pull-up
XNB1 D1 M1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=2 mult=2         $ reset
XPB1 D1 M1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=6 mult=6       $ ramp and delay

XNA2 M2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2      $ low trip point
XPA2 M2 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78           $ weak pull-up
XNB2 D2 M2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=2 mult=2         $ reset
XPB2 D2 M2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=6 mult=6       $ ramp and delay

XNA3 M3 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2      $ low trip point
XPA3 M3 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78           $ weak pull-up
XNB3 D3 M3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=2 mult=2         $ reset
XPB3 D3 M3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=6 mult=6       $ ramp and delay

XNA4 M4 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2      $ low trip point
XPA4 M4 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78           $ weak pull-up
XNB4 D4 M4 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=2 mult=2         $ reset
XPB4 D4 M4 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=6 mult=6       $ ramp and delay

* TRAILING CELLS
XNA5 M5 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2      $ loads D4 like an inner node
XPA5 M5 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78           $ weak pull-up
XNB5 DP M5 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=2 mult=2         $ reset
XPB5 DP M5 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=6 mult=6       $ ramp

XNA6 M6 DP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2      $ loads DP like an inner node
XPA6 M6 DP VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78           $ weak pull-up
XNB6 DQ M6 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=2 mult=2         $ reset
XPB6 DQ M6 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=6 mult=6       $ ramp

* DUMMY STRING DM TO D0
XRM0 DM TM1 VSS sky130_fd_pr__res_high_po w=37.31 l=0.5           $ eighth 0, as in tdc_interp
XRM1 TM1 TM2 VSS sky130_fd_pr__res_high_po w=36.66 l=0.5          $ eighth 1, as in tdc_interp
XRM2 TM2 TM3 VSS sky130_fd_pr__res_high_po w=32.97 l=0.5          $ eighth 2, as in tdc_interp
XRM3 TM3 TM4 VSS sky130_fd_pr__res_high_po w=27.64 l=0.5          $ eighth 3, as in tdc_interp
XRM4 TM4 TM5 VSS sky130_fd_pr__res_high_po w=22.57 l=0.5          $ eighth 4, as in tdc_interp
XRM5 TM5 TM6 VSS sky130_fd_pr__res_high_po w=18.89 l=0.5          $ eighth 5, as in tdc_interp
XRM6 TM6 TM7 VSS sky130_fd_pr__res_high_po w=17.08 l=0.5          $ eighth 6, as in tdc_interp
XRM7 TM7 D0 VSS sky130_fd_pr__res_high_po w=16.55 l=0.5           $ eighth 7, as in tdc_interp

* DUMMY STRING D4 TO DP
XRP0 D4 TP1 VSS sky130_fd_pr__res_high_po w=37.31 l=0.5           $ eighth 0, as in tdc_interp
XRP1 TP1 TP2 VSS sky130_fd_pr__res_high_po w=36.66 l=0.5          $ eighth 1, as in tdc_interp
XRP2 TP2 TP3 VSS sky130_fd_pr__res_high_po w=32.97 l=0.5          $ eighth 2, as in tdc_interp
XRP3 TP3 TP4 VSS sky130_fd_pr__res_high_po w=27.64 l=0.5          $ eighth 3, as in tdc_interp
XRP4 TP4 TP5 VSS sky130_fd_pr__res_high_po w=22.57 l=0.5          $ eighth 4, as in tdc_interp
XRP5 TP5 TP6 VSS sky130_fd_pr__res_high_po w=18.89 l=0.5          $ eighth 5, as in tdc_interp
XRP6 TP6 TP7 VSS sky130_fd_pr__res_high_po w=17.08 l=0.5          $ eighth 6, as in tdc_interp
XRP7 TP7 DP VSS sky130_fd_pr__res_high_po w=16.55 l=0.5           $ eighth 7, as in tdc_interp

* DUMMY STRING DP TO DQ
XRQ0 DP TQ1 VSS sky130_fd_pr__res_high_po w=37.31 l=0.5           $ eighth 0, as in tdc_interp
XRQ1 TQ1 TQ2 VSS sky130_fd_pr__res_high_po w=36.66 l=0.5          $ eighth 1, as in tdc_interp
XRQ2 TQ2 TQ3 VSS sky130_fd_pr__res_high_po w=32.97 l=0.5          $ eighth 2, as in tdc_interp
XRQ3 TQ3 TQ4 VSS sky130_fd_pr__res_high_po w=27.64 l=0.5          $ eighth 3, as in tdc_interp
XRQ4 TQ4 TQ5 VSS sky130_fd_pr__res_high_po w=22.57 l=0.5          $ eighth 4, as in tdc_interp
XRQ5 TQ5 TQ6 VSS sky130_fd_pr__res_high_po w=18.89 l=0.5          $ eighth 5, as in tdc_interp
XRQ6 TQ6 TQ7 VSS sky130_fd_pr__res_high_po w=17.08 l=0.5          $ eighth 6, as in tdc_interp
XRQ7 TQ7 DQ VSS sky130_fd_pr__res_high_po w=16.55 l=0.5           $ eighth 7, as in tdc_interp

* DUMMY TAP LOADS
* The sampler's own tap buffer, unloaded.
XTD1 TM1 YM1 VDD VSS tdc_tap
XTD2 TM2 YM2 VDD VSS tdc_tap
XTD3 TM3 YM3 VDD VSS tdc_tap
XTD4 TM4 YM4 VDD VSS tdc_tap
XTD5 TM5 YM5 VDD VSS tdc_tap
XTD6 TM6 YM6 VDD VSS tdc_tap
XTD7 TM7 YM7 VDD VSS tdc_tap
XTD8 DM YM8 VDD VSS tdc_tap

XTE1 TP1 YP1 VDD VSS tdc_tap
XTE2 TP2 YP2 VDD VSS tdc_tap
XTE3 TP3 YP3 VDD VSS tdc_tap
XTE4 TP4 YP4 VDD VSS tdc_tap
XTE5 TP5 YP5 VDD VSS tdc_tap
XTE6 TP6 YP6 VDD VSS tdc_tap
XTE7 TP7 YP7 VDD VSS tdc_tap
XTE8 DP YP8 VDD VSS tdc_tap
XTE9 D4 YP9 VDD VSS tdc_tap

XTF1 TQ1 YQ1 VDD VSS tdc_tap
XTF2 TQ2 YQ2 VDD VSS tdc_tap
XTF3 TQ3 YQ3 VDD VSS tdc_tap
XTF4 TQ4 YQ4 VDD VSS tdc_tap
XTF5 TQ5 YQ5 VDD VSS tdc_tap
XTF6 TQ6 YQ6 VDD VSS tdc_tap
XTF7 TQ7 YQ7 VDD VSS tdc_tap
XTF8 DQ YQ8 VDD VSS tdc_tap

.ends tdc_line
