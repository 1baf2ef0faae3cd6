* REPLICA AND LOGIC
.include ../circuits/tdc_rat.sp
.include logic_cosim.sp

* CONDITIONS
* rat_hold = 1 holds the interpolator at the reset code 1000 while the search
* still runs on the replica.
.include resistor_spread.sp
.param rat_hold=0
.csparam rat_hold={rat_hold}

* OFF-CHIP RESISTOR
RREXT rext 0 10k                 $ 0.1 % precision part
CREXT rext 0 2p                  $ pad, ESD and board

* BIAS
XBIAS rext irefb vref ibias VDD 0 bias
VIREF irefb iref 0
XMDCO ibias ibias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ the DCO's mirror diode
CDCO ibias 0 20f                 $ the DCO's gate line

* LOGIC CLOCK AND RESET
* The logic's REF is a net of its own (tuneref), so a TDC bench can start its
* REF once the search is over. RSTN rises at 60 ns. REF runs at 2 ns for the sequencer's bias count, which
* only counts edges while the comparator's clock is gated off. The 8 ns REF
* takes over at 310 ns, about eight cycles before the search starts.
VTUNEFAST tunesource tuneslow pulse(0 {vdd} 60.9n 50p 50p 0.95n 2n 124)
VTUNESLOW tuneslow 0 pulse(0 {vdd} 309.9n 100p 100p 3.9n 8n)
RTUNECLK tunesource tunedrive 100
XTUNEBUF tunedrive 0 0 VDD VDD tuneref sky130_fd_sc_hd__inv_2
VRSTN rstnsource 0 pwl(0 0 60n 0 60.1n {vdd})
RRSTN rstnsource rstn 100

* LOGIC
* The TDC's decisions are not fed back, so the logic sees no Q and no DIV.
XLOGIC tuneref 0 rstn cmp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ band0 band1 band2 band3 band4 band5 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12
+ ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30
+ fb0 fb1 fb2 fb3 ratlogic0 ratlogic1 ratlogic2 ratlogic3 replicalogic0 replicalogic1 replicalogic2 replicalogic3
+ searchlogic cmpenlogic lock lol calfail VDD 0 logic_cosim mode=0
RREPLICA0 replicalogic0 replica0 500   $ flop output
RREPLICA1 replicalogic1 replica1 500   $ flop output
RREPLICA2 replicalogic2 replica2 500   $ flop output
RREPLICA3 replicalogic3 replica3 500   $ flop output
RSEARCH searchlogic search 500         $ flop output
RCMPEN cmpenlogic cmpen 500            $ flop output
CWREPLICA0 replica0 0 10f              $ logic to the replica
CWREPLICA1 replica1 0 10f              $ logic to the replica
CWREPLICA2 replica2 0 10f              $ logic to the replica
CWREPLICA3 replica3 0 10f              $ logic to the replica
CWSEARCH search 0 10f                  $ logic to the replica
CWCMPEN cmpen 0 5f                     $ logic to the clock gate

* INTERPOLATOR CODE
* As in pufloc_tdc, RAT comes from the logic's flip-flops and one inv_1 a bit
* makes RATB for the nfet gates. The behavioural sources only choose between
* the logic's bit and the held code, because a netlist .if broke the kit's
* parameter substitution. Braces in their expressions gave 1 V whatever the bit.
BPICK0 ratpick0 0 v = (1 - rat_hold) * v(ratlogic0)
BPICK1 ratpick1 0 v = (1 - rat_hold) * v(ratlogic1)
BPICK2 ratpick2 0 v = (1 - rat_hold) * v(ratlogic2)
BPICK3 ratpick3 0 v = (1 - rat_hold) * v(ratlogic3) + rat_hold * vdd
CLOGIC0 ratlogic0 0 3f                 $ flop pin and short wire
CLOGIC1 ratlogic1 0 3f                 $ flop pin and short wire
CLOGIC2 ratlogic2 0 3f                 $ flop pin and short wire
CLOGIC3 ratlogic3 0 3f                 $ flop pin and short wire
RRAT0 ratpick0 RAT0 500                $ flop output
RRAT1 ratpick1 RAT1 500                $ flop output
RRAT2 ratpick2 RAT2 500                $ flop output
RRAT3 ratpick3 RAT3 500                $ flop output
XRATB0 RAT0 0 0 VDD VDD RATB0 sky130_fd_sc_hd__inv_1   $ static level, seven nfet gates
XRATB1 RAT1 0 0 VDD VDD RATB1 sky130_fd_sc_hd__inv_1   $ static level, seven nfet gates
XRATB2 RAT2 0 0 VDD VDD RATB2 sky130_fd_sc_hd__inv_1   $ static level, seven nfet gates
XRATB3 RAT3 0 0 VDD VDD RATB3 sky130_fd_sc_hd__inv_1   $ static level, seven nfet gates
CWRAT0 RAT0 0 10f                      $ logic to the interpolator
CWRAT1 RAT1 0 10f                      $ logic to the interpolator
CWRAT2 RAT2 0 10f                      $ logic to the interpolator
CWRAT3 RAT3 0 10f                      $ logic to the interpolator
CWRATB0 RATB0 0 10f                    $ driver to the seven strings
CWRATB1 RATB1 0 10f                    $ driver to the seven strings
CWRATB2 RATB2 0 10f                    $ driver to the seven strings
CWRATB3 RATB3 0 10f                    $ driver to the seven strings

* REPLICA
* The comparator is clocked by the inverted reference while CMPEN is high.
XCMPCK tuneref cmpen 0 0 VDD VDD cmpck sky130_fd_sc_hd__nor2b_2
CWCMPCK cmpck 0 10f                    $ across the TDC to the replica
XRAT iref rext replica0 replica1 replica2 replica3 search cmpck cmp VDD 0 tdc_rat
