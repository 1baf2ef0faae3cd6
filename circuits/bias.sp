.subckt bias REXT IREF VREF IBIAS VDD VSS

* REFERENCE DIVIDER
* VREF is half the supply. The RAT compares IREF x R against the REXT pin, whose
* voltage the OTA holds at VREF, so VREF itself drops out of the tuning.
XRTOP VDD VREF VSS sky130_fd_pr__res_high_po w=1 l=76.5   $ 26 kohm, 35 uA keeps VREF settling near 25 ns
XRBOT VREF VSS VSS sky130_fd_pr__res_high_po w=1 l=76.5   $ same device as the top half
XCREF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30       $ 1.8 pF filters supply noise off the OTA reference
CWREF VREF VSS 5f                                         $ local wire to the OTA

* OTA TAIL BIAS
* A resistor sets the tail current.
XRTAIL VDD NTAILB VSS sky130_fd_pr__res_high_po w=0.5 l=347  $ about 5 uA at typical
XMNB NTAILB NTAILB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long diode, matches the tail
XMNT NTAIL NTAILB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tail, copy 1:1

* OTA
* The REXT node drives the plus input because the PMOS stage inverts.
XMIP NOTA1 REXT NTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt leaves the tail its headroom at 0.9 V in
XMIN NGATE VREF NTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XMIP
XMLD NOTA1 NOTA1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=3.6 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ Vsg near the mirror's at 2.5 uA
XMLO NGATE NOTA1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=3.6 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XMLD
XCC REXT NGATE sky130_fd_pr__cap_mim_m3_1 w=22 l=22        $ 1 pF Miller across the PMOS stage splits the poles
CWOTA NOTA1 VSS 2f                                        $ local wire
CWTAIL NTAIL VSS 2f                                       $ local wire

* START-UP
* The mirror's gate line carries about 9 pF, which the OTA's 5 uA tail slewed
* for over 1.5 us after the supply ramp. While REXT is below an lvt threshold,
* XMSB pulls the gate line down. It is kept weak because a stronger pull
* overshot REXT, and the OTA then recovered it slowly through XMLO.
XMSS NSU REXT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ senses REXT, holds NSU near 15 mV in operation
XMSP NSU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ weak pull-up, about 1 uA
XMSB NGATE NSU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ gate line pull-down, off in operation
CWSU NSU VSS 1f                                           $ local wire

* PMOS MIRROR
* The regular pfet needs over 1.2 V of Vsg at these currents, so the mirror is lvt.
* REXT and IREF both sit near VREF, so their Vds match. The units are 8 um
* long because the IREF error of the 1:1 pair falls with length, 1.1 % sigma
* at l=1 and about 0.15 % at l=8. Longer units would take the gate line below
* the OTA's output range at ss and -40 C.
XMPR REXT NGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 mult=16  $ 16 units of 5.6 uA carry VREF/REXT
* IREF is 63/16 of the REXT current, built of the same units so that the
* ratio rests on unit matching. Against a 1:1 copy it costs 47 more units
* (1,880 um2 of gate, about 9 pF more on the gate line) and 260 uA more
* supply current at tt.
XMPI IREF NGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=63 mult=63  $ 350 uA into the replica at tt
XMPD NDCO NGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 mult=16  $ feeds the DCO sink mirror
CWGATE NGATE VSS 20f                                      $ gate line along the mirror row
CWREXT REXT VSS 20f                                       $ route to the pad

* DCO SINK MIRROR
XMND NDCO NDCO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9 mult=9   $ 9 units at 10 uA
XMNO IBIAS NDCO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10  $ 10 units give about 100 uA
CWDCO NDCO VSS 3f                                         $ local wire
CWIBIAS IBIAS VSS 30f                                     $ long route to the DCO
.ends bias
