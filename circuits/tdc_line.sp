.subckt tdc_line START D0 D1 D2 D3 D4 VDD VSS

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
CWNL NL VSS 2f      $ local
CWSTART START VSS 3f    $ input route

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

* CELL WIRING
CWMA MA VSS 1f      $ local
CWM1 M1 VSS 1f      $ local
CWM2 M2 VSS 1f      $ local
CWM3 M3 VSS 1f      $ local
CWM4 M4 VSS 1f      $ local
CWM5 M5 VSS 1f      $ local
CWM6 M6 VSS 1f      $ local
CWDM DM VSS 5f      $ cell output to the string ends
CWD0 D0 VSS 5f      $ cell output to the string ends and the sampler
CWD1 D1 VSS 5f      $ same
CWD2 D2 VSS 5f      $ same
CWD3 D3 VSS 5f      $ same
CWD4 D4 VSS 5f      $ same
CWDP DP VSS 5f      $ same
CWDQ DQ VSS 5f      $ same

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
* Same inverter as the sampler's tap buffer, with its next stage as a capacitor.
XND1 YM1 TM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ tap buffer pull-down copy
XPD1 YM1 TM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ tap buffer pull-up copy
XND2 YM2 TM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ tap buffer pull-down copy
XPD2 YM2 TM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ tap buffer pull-up copy
XND3 YM3 TM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ tap buffer pull-down copy
XPD3 YM3 TM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ tap buffer pull-up copy
XND4 YM4 TM4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ tap buffer pull-down copy
XPD4 YM4 TM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ tap buffer pull-up copy
XND5 YM5 TM5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ tap buffer pull-down copy
XPD5 YM5 TM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ tap buffer pull-up copy
XND6 YM6 TM6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ tap buffer pull-down copy
XPD6 YM6 TM6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ tap buffer pull-up copy
XND7 YM7 TM7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ tap buffer pull-down copy
XPD7 YM7 TM7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ tap buffer pull-up copy
XND8 YM8 DM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ tap buffer pull-down copy
XPD8 YM8 DM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42             $ tap buffer pull-up copy

XNE1 YP1 TP1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ tap buffer pull-down copy
XPE1 YP1 TP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ tap buffer pull-up copy
XNE2 YP2 TP2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ tap buffer pull-down copy
XPE2 YP2 TP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ tap buffer pull-up copy
XNE3 YP3 TP3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ tap buffer pull-down copy
XPE3 YP3 TP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ tap buffer pull-up copy
XNE4 YP4 TP4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ tap buffer pull-down copy
XPE4 YP4 TP4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ tap buffer pull-up copy
XNE5 YP5 TP5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ tap buffer pull-down copy
XPE5 YP5 TP5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ tap buffer pull-up copy
XNE6 YP6 TP6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ tap buffer pull-down copy
XPE6 YP6 TP6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ tap buffer pull-up copy
XNE7 YP7 TP7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ tap buffer pull-down copy
XPE7 YP7 TP7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ tap buffer pull-up copy
XNE8 YP8 DP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ tap buffer pull-down copy
XPE8 YP8 DP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42             $ tap buffer pull-up copy
XNE9 YP9 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ tap buffer pull-down copy
XPE9 YP9 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42             $ tap buffer pull-up copy

XNF1 YQ1 TQ1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ tap buffer pull-down copy
XPF1 YQ1 TQ1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ tap buffer pull-up copy
XNF2 YQ2 TQ2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ tap buffer pull-down copy
XPF2 YQ2 TQ2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ tap buffer pull-up copy
XNF3 YQ3 TQ3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ tap buffer pull-down copy
XPF3 YQ3 TQ3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ tap buffer pull-up copy
XNF4 YQ4 TQ4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ tap buffer pull-down copy
XPF4 YQ4 TQ4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ tap buffer pull-up copy
XNF5 YQ5 TQ5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ tap buffer pull-down copy
XPF5 YQ5 TQ5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ tap buffer pull-up copy
XNF6 YQ6 TQ6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ tap buffer pull-down copy
XPF6 YQ6 TQ6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ tap buffer pull-up copy
XNF7 YQ7 TQ7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ tap buffer pull-down copy
XPF7 YQ7 TQ7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ tap buffer pull-up copy
XNF8 YQ8 DQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ tap buffer pull-down copy
XPF8 YQ8 DQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42             $ tap buffer pull-up copy

* DUMMY WIRING
CTM1 TM1 VSS 2f     $ tap route, as in tdc_interp
CTM2 TM2 VSS 2f     $ tap route
CTM3 TM3 VSS 2f     $ tap route
CTM4 TM4 VSS 2f     $ tap route
CTM5 TM5 VSS 2f     $ tap route
CTM6 TM6 VSS 2f     $ tap route
CTM7 TM7 VSS 2f     $ tap route
CTP1 TP1 VSS 2f     $ tap route
CTP2 TP2 VSS 2f     $ tap route
CTP3 TP3 VSS 2f     $ tap route
CTP4 TP4 VSS 2f     $ tap route
CTP5 TP5 VSS 2f     $ tap route
CTP6 TP6 VSS 2f     $ tap route
CTP7 TP7 VSS 2f     $ tap route
CTQ1 TQ1 VSS 2f     $ tap route
CTQ2 TQ2 VSS 2f     $ tap route
CTQ3 TQ3 VSS 2f     $ tap route
CTQ4 TQ4 VSS 2f     $ tap route
CTQ5 TQ5 VSS 2f     $ tap route
CTQ6 TQ6 VSS 2f     $ tap route
CTQ7 TQ7 VSS 2f     $ tap route
CYM1 YM1 VSS 3f     $ second tap stage
CYM2 YM2 VSS 3f     $ second tap stage
CYM3 YM3 VSS 3f     $ second tap stage
CYM4 YM4 VSS 3f     $ second tap stage
CYM5 YM5 VSS 3f     $ second tap stage
CYM6 YM6 VSS 3f     $ second tap stage
CYM7 YM7 VSS 3f     $ second tap stage
CYM8 YM8 VSS 3f     $ second tap stage
CYP1 YP1 VSS 3f     $ second tap stage
CYP2 YP2 VSS 3f     $ second tap stage
CYP3 YP3 VSS 3f     $ second tap stage
CYP4 YP4 VSS 3f     $ second tap stage
CYP5 YP5 VSS 3f     $ second tap stage
CYP6 YP6 VSS 3f     $ second tap stage
CYP7 YP7 VSS 3f     $ second tap stage
CYP8 YP8 VSS 3f     $ second tap stage
CYP9 YP9 VSS 3f     $ second tap stage
CYQ1 YQ1 VSS 3f     $ second tap stage
CYQ2 YQ2 VSS 3f     $ second tap stage
CYQ3 YQ3 VSS 3f     $ second tap stage
CYQ4 YQ4 VSS 3f     $ second tap stage
CYQ5 YQ5 VSS 3f     $ second tap stage
CYQ6 YQ6 VSS 3f     $ second tap stage
CYQ7 YQ7 VSS 3f     $ second tap stage
CYQ8 YQ8 VSS 3f     $ second tap stage

.ends tdc_line
