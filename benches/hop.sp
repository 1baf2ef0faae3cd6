PUFLOC band hop from 31 to 32 and back on the transistor DCO
.include ../circuits/dco_fine.sp
.include ../circuits/dco.sp
.include ../circuits/pufloc.sp
.option num_threads=1
.option method=trap
.option klu
.option reltol=1e-4
* Every step is the 5 ps maximum, as in the dco bench, so that the tank period
* does not scatter with steps cut at the divider edges.
.option trtol=50

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
RREXT rext 0 10k                 $ off-chip, 0.1 %
CREXT rext 0 2p                  $ pad, ESD and board
XBIAS rext iref vref ibias vdd 0 bias
CWIBIAS ibias 0 20f              $ bias block to the DCO

* RAT REPLICA LOAD
* The search tunes the replica stack to 2.54 kohm, and the DCO sees IREF only through
* the bias mirror, so a plain resistor stands in for tdc_rat.
XRREP iref 0 0 sky130_fd_pr__res_high_po w=1 l=6.8   $ 2.54 kohm at tt
XCREP iref 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11   $ the replica's 0.25 pF
CIREF iref 0 10f                 $ route to the replica
CVREF vref 0 12f                 $ route and comparator gate

* OSCILLATOR, DIVIDER AND RETIMING
XOSC vdd 0 ibias clkout div band0 band1 band2 band3 band4 band5 fthigh fthigh fthigh fthigh
+ fthigh fthigh fthigh fthigh fthigh fthigh fthigh fthigh fthigh fthigh fthigh fthigh 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 pufloc_osc
CLOAD clkout 0 200f              $ output load

* DIVIDER LOAD
* The samplers' entry inverter and the routes stand in for tdc_sampler.
XDIVLOAD div 0 0 vdd vdd divtrunk sky130_fd_sc_hd__inv_4
CDIVTRUNK divtrunk 0 40f         $ trunk and four branch inverters
CDIVROUTE div 0 25f              $ top-level route and the sampler's input route

* FINE CODE
* FINE = 256, the middle of the range, held for the whole run.
VFTHIGH fthigh 0 {vdd}

* BAND LINES
* Each line is a stepped source behind 10 kohm and the logic's output wire. The
* control section steps them 0.3 ns after a DIV edge, as the logic's BAND
* register would.
VBAND0 bandsource0 0 {vdd}
VBAND1 bandsource1 0 {vdd}
VBAND2 bandsource2 0 {vdd}
VBAND3 bandsource3 0 {vdd}
VBAND4 bandsource4 0 {vdd}
VBAND5 bandsource5 0 0
RBAND0 bandsource0 band0 10k
RBAND1 bandsource1 band1 10k
RBAND2 bandsource2 band2 10k
RBAND3 bandsource3 band3 10k
RBAND4 bandsource4 band4 10k
RBAND5 bandsource5 band5 10k

* START-UP KICK
IKICK 0 xosc.lp pulse(0 100u 0.1n 10p 10p 50p 1)

.control
save l.xosc.xl.l1#branch v(div) v(band5) v(clkout) v(xosc.xdco.xcoarse.g0) v(xosc.xdco.xcoarse.g1)
+ v(xosc.xdco.xcoarse.g2) v(xosc.xdco.xcoarse.gs0) v(xosc.xdco.xcoarse.gs1) v(xosc.xdco.xcoarse.gs2)
+ v(xosc.xdco.xcoarse.gs3) v(xosc.xdco.xcoarse.gs4) v(xosc.xdco.xcoarse.gs5) v(xosc.xdco.xcoarse.gs6)
+ v(vdd)

* START-UP
stop when time > 8n
tran 5p 90n 0 5p
let hi = v(vdd)[0]
let half = hi/2

* DIV PERIOD
* Ten tank periods give it, because the divider's first cycles after start-up
* are irregular.
meas tran tenperiods trig l.xosc.xl.l1#branch val=0 rise=1 td=5n targ l.xosc.xl.l1#branch val=0 rise=11 td=5n
let period = 3.2*tenperiods

* HOPS
* Each hop waits for a rising DIV edge and steps the BAND lines 0.3 ns after
* it. The hop down follows two DIV periods after the hop up, and the run ends
* 12 ns after the hop down reaches the bank.
let hop = 0
while hop lt 2
  delete all
  stop when v(div) < $&half
  resume
  delete all
  stop when v(div) > $&half
  resume
  let tchange = time[length(time) - 1] + 0.3n
  delete all
  stop when time > $&tchange
  resume
  let low = hi*hop
  let high = hi*(1 - hop)
  let k = 0
  while k lt 5
    alter vband$&k dc = $&low
    let k = k + 1
  end
  alter vband5 dc = $&high
  let tnext = tchange + 1.5*period
  if hop eq 1
    let tnext = tchange + period + 12n
  end
  delete all
  stop when time > $&tnext
  resume
  let hop = hop + 1
end

set wr_singlescale
set wr_vecnames
wrdata hop.txt l.xosc.xl.l1#branch v(div) v(band5) v(clkout) v(xosc.xdco.xcoarse.g0)
+ v(xosc.xdco.xcoarse.g1) v(xosc.xdco.xcoarse.g2) v(xosc.xdco.xcoarse.gs0) v(xosc.xdco.xcoarse.gs1)
+ v(xosc.xdco.xcoarse.gs2) v(xosc.xdco.xcoarse.gs3) v(xosc.xdco.xcoarse.gs4) v(xosc.xdco.xcoarse.gs5)
+ v(xosc.xdco.xcoarse.gs6)
.endc
.end
