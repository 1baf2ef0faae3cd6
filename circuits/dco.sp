.subckt dco LP LN VDD VSS IBIAS BAND0 BAND1 BAND2 SEG0 SEG1 SEG2 SEG3 SEG4 SEG5 SEG6
+ FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FT16 FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24 FT25 FT26 FT27 FT28 FT29 FT30
+ FB0 FB1 FB2 FB3

* TAIL MIRROR
* The regular pfet needs over 1.2 V of Vsg at these densities, so the mirror is lvt.
XMB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 100 uA diode, low Vsg
XMT TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=30 mult=30  $ 30 copies give 3 mA

* CROSS-COUPLED PAIRS
XMN1 LP LN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ starts at ss, keeps the tail in saturation
XMN2 LN LP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ matches XMN1
XMP1 LP LN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 ad=27.84 as=27.84 pd=192.58 ps=192.58  $ low Vsg leaves 0.3 V for the tail
XMP2 LN LP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 ad=27.84 as=27.84 pd=192.58 ps=192.58  $ matches XMP1

* TANK CAPACITORS
XCFIX LP LN sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4    $ centres the range on 4 GHz
XCOARSE LP LN VDD VSS BAND0 BAND1 BAND2 SEG0 SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 dco_coarse  $ 3 binary bits and 7 segments
XFINE LP LN VDD VSS FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FT16 FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24 FT25 FT26 FT27 FT28 FT29 FT30
+ FB0 FB1 FB2 FB3 dco_fine                              $ 31 x 16 + 15 LSB

* WIRE LOADS
CWP LP VSS 3f                                           $ core to banks
CWN LN VSS 3f                                           $ core to banks
CWT TAIL VSS 5f                                         $ tail to pair sources
CWB IBIAS VSS 20f                                       $ gate line under 31 mirror devices
.ends dco
