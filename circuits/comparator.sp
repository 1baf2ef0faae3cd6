.subckt comparator INP INN CK OUT VDD VSS

* PREAMPLIFIER
* A static stage of gain 11 to 15 ahead of the StrongARM divides the latch's
* offset of about 8 mV (sigma) and keeps most of its kickback off the inputs.
* The pair is large for matching but no larger, because its gate capacitance
* slows the replica node. The bias resistor and the loads are the same
* res_high_po, so the output common mode stays near 0.95 V at every corner.
XRB VDD NBIAS VSS sky130_fd_pr__res_high_po w=0.5 l=150    $ about 10 uA into the diode
XMB NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long diode, matches the tail units
XMPT NPT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4  $ tail, 4 units of 10 uA
XMA1 NAN INP NPT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4   $ 80 um2 for matching, weak inversion at 20 uA
XMA2 NAP INN NPT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4   $ matches XMA1
XRLN VDD NAN VSS sky130_fd_pr__res_high_po w=1 l=141       $ 45 kohm, 0.9 V drop at 20 uA
XRLP VDD NAP VSS sky130_fd_pr__res_high_po w=1 l=141       $ matches XRLN
CWPT NPT VSS 3f                                     $ local wire
CWAN NAN VSS 3f                                     $ preamplifier to latch
CWAP NAP VSS 3f                                     $ preamplifier to latch

* CLOCK
XICK CK VSS VSS VDD VDD CKB sky130_fd_sc_hd__inv_2  $ drives the tail and four resets
CWCKB CKB VSS 4f                                    $ local clock wire

* STRONGARM
* PMOS inputs, because the preamplifier's outputs sit near mid-supply and an
* NMOS pair would run out of tail headroom at 1.71 V and -40 C.
* The lvt pfet has a minimum length of 0.35 um.
* Every node is reset low while CK is low, and evaluation starts as CKB falls.
XMT NTAIL CKB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ lvt tail, 0.7 ns at ss and -40 C
XMP1 NX1 NAP NTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ input pair, shortest lvt for speed
XMP2 NX2 NAN NTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches XMP1
XMP3 NOA NOB NX1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ latch pmos
XMP4 NOB NOA NX2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ matches XMP3
XMN3 NOA NOB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ lvt starts regeneration early when cold
XMN4 NOB NOA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ matches XMN3
XMR1 NX1 CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42       $ reset, small to limit load
XMR2 NX2 CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42       $ reset
XMR3 NOA CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42       $ reset
XMR4 NOB CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42       $ reset
CWTAIL NTAIL VSS 1f                                 $ local wire
CWX1 NX1 VSS 1f                                     $ local wire
CWX2 NX2 VSS 1f                                     $ local wire
CWOA NOA VSS 2f                                     $ local wire
CWOB NOB VSS 2f                                     $ local wire

* SR LATCH
* NOB rises when INP is above INN, which sets the latch.
XNQ NOA NQB VSS VSS VDD VDD NQ sky130_fd_sc_hd__nor2_1     $ smallest nor, one gate load each side
XNQB NOB NQ VSS VSS VDD VDD NQB sky130_fd_sc_hd__nor2_1    $ matches XNQ
XIOUT NQB VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_1      $ drives one flop pin
CWQ NQ VSS 1f                                       $ local wire
CWQB NQB VSS 1f                                     $ local wire
.ends comparator
