PUFLOC drawn TDC core, tap spacing at S from one REF edge after resistor tuning
.include tdc_tuning.sp
.include ../circuits/tdc_segment.sp
.include ../circuits/comparator.sp
.include ../circuits/bias.sp
.option num_threads=1
.option method=trap
.option klu
.option trtol=1

* REF starts only after the search, when the control block sets its source.
.param period=8n
.csparam supply={vdd}

* SUPPLY
VDD VDD 0 {vdd}
VSS VSS 0 0

* REF DRIVER
VREF REFS 0 pulse(0 {vdd} 1 50p 50p {period/2-50p} {period})
RREF REFS REFR 200
XREF1 REFR VSS VSS VDD VDD REFB sky130_fd_sc_hd__inv_2
XREF2 REFB VSS VSS VDD VDD REF sky130_fd_sc_hd__inv_4
XSTART REF VSS VSS VDD VDD START sky130_fd_sc_hd__buf_8

* CORE
* RAT0 to RAT3 and RATB0 to RATB3 come from the tuning.
XCORE START RAT0 RAT1 RAT2 RAT3 RATB0 RATB1 RATB2 RATB3 S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 VDD VSS tdc_core

* SAMPLER INPUTS
* Each tap drives the D input of a held flip-flop, as in the sampler.
XFF0 VSS S0 VSS VSS VDD VDD Q0 sky130_fd_sc_hd__dfxtp_1
XFF1 VSS S1 VSS VSS VDD VDD Q1 sky130_fd_sc_hd__dfxtp_1
XFF2 VSS S2 VSS VSS VDD VDD Q2 sky130_fd_sc_hd__dfxtp_1
XFF3 VSS S3 VSS VSS VDD VDD Q3 sky130_fd_sc_hd__dfxtp_1
XFF4 VSS S4 VSS VSS VDD VDD Q4 sky130_fd_sc_hd__dfxtp_1
XFF5 VSS S5 VSS VSS VDD VDD Q5 sky130_fd_sc_hd__dfxtp_1
XFF6 VSS S6 VSS VSS VDD VDD Q6 sky130_fd_sc_hd__dfxtp_1
XFF7 VSS S7 VSS VSS VDD VDD Q7 sky130_fd_sc_hd__dfxtp_1
XFF8 VSS S8 VSS VSS VDD VDD Q8 sky130_fd_sc_hd__dfxtp_1
XFF9 VSS S9 VSS VSS VDD VDD Q9 sky130_fd_sc_hd__dfxtp_1
XFF10 VSS S10 VSS VSS VDD VDD Q10 sky130_fd_sc_hd__dfxtp_1
XFF11 VSS S11 VSS VSS VDD VDD Q11 sky130_fd_sc_hd__dfxtp_1
XFF12 VSS S12 VSS VSS VDD VDD Q12 sky130_fd_sc_hd__dfxtp_1
XFF13 VSS S13 VSS VSS VDD VDD Q13 sky130_fd_sc_hd__dfxtp_1
XFF14 VSS S14 VSS VSS VDD VDD Q14 sky130_fd_sc_hd__dfxtp_1
XFF15 VSS S15 VSS VSS VDD VDD Q15 sky130_fd_sc_hd__dfxtp_1
XFF16 VSS S16 VSS VSS VDD VDD Q16 sky130_fd_sc_hd__dfxtp_1
XFF17 VSS S17 VSS VSS VDD VDD Q17 sky130_fd_sc_hd__dfxtp_1
XFF18 VSS S18 VSS VSS VDD VDD Q18 sky130_fd_sc_hd__dfxtp_1
XFF19 VSS S19 VSS VSS VDD VDD Q19 sky130_fd_sc_hd__dfxtp_1
XFF20 VSS S20 VSS VSS VDD VDD Q20 sky130_fd_sc_hd__dfxtp_1
XFF21 VSS S21 VSS VSS VDD VDD Q21 sky130_fd_sc_hd__dfxtp_1
XFF22 VSS S22 VSS VSS VDD VDD Q22 sky130_fd_sc_hd__dfxtp_1
XFF23 VSS S23 VSS VSS VDD VDD Q23 sky130_fd_sc_hd__dfxtp_1
XFF24 VSS S24 VSS VSS VDD VDD Q24 sky130_fd_sc_hd__dfxtp_1
XFF25 VSS S25 VSS VSS VDD VDD Q25 sky130_fd_sc_hd__dfxtp_1
XFF26 VSS S26 VSS VSS VDD VDD Q26 sky130_fd_sc_hd__dfxtp_1
XFF27 VSS S27 VSS VSS VDD VDD Q27 sky130_fd_sc_hd__dfxtp_1
XFF28 VSS S28 VSS VSS VDD VDD Q28 sky130_fd_sc_hd__dfxtp_1
XFF29 VSS S29 VSS VSS VDD VDD Q29 sky130_fd_sc_hd__dfxtp_1
XFF30 VSS S30 VSS VSS VDD VDD Q30 sky130_fd_sc_hd__dfxtp_1
XFF31 VSS S31 VSS VSS VDD VDD Q31 sky130_fd_sc_hd__dfxtp_1

.control
* Keep period equal to the .param line.
let period = 8e-9
let half = supply / 2

if tune_res_known = 0
  echo "Error: the resistor corner is not one the spread lines know"
  quit 1
end

* RESISTOR TUNING
* One transient, stopped at each step and resumed, because the logic's d_cosim
* library runs only once a deck.
stop when v(cmpen) > $&half
tran 1p 4u 0 100p
set edge = $curplot
delete all
let now = time[length(time) - 1]
if now > 3e-6
  echo "Error: the resistor search did not start"
  quit 1
end
stop when v(cmpen) < $&half
resume
delete all
setplot const
let done = {$edge}.time[length({$edge}.time) - 1]

* ONE EDGE
* REF starts on the 8 ns grid at least 40 ns after the search.
let tstart = period * ceil((done + 40e-9) / period)
let refwave = vector(7)
let refwave[0] = 0
let refwave[1] = supply
let refwave[2] = tstart
let refwave[3] = 50e-12
let refwave[4] = 50e-12
let refwave[5] = period / 2 - 50e-12
let refwave[6] = period
alter @vref[pulse] = refwave
let tedge = tstart + 2.5e-9
stop when time > $&tedge
setplot $edge
resume
delete all

* CODE
meas tran bit0 find v(rat0) at=$&tstart
meas tran bit1 find v(rat1) at=$&tstart
meas tran bit2 find v(rat2) at=$&tstart
meas tran bit3 find v(rat3) at=$&tstart
meas tran flag find v(calfail) at=$&tstart
let code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half)
let tune_fail = flag gt half
echo "rat_code = $&code"
echo "tune_fail = $&tune_fail"

* CELL AND STEP
meas tran tcell0 when v(xcore.d0)=$&half rise=1
meas tran tcell4 when v(xcore.d4)=$&half rise=1
meas tran tfirst when v(s0)=$&half rise=1
meas tran tlast when v(s31)=$&half rise=1
let cell = (tcell4 - tcell0) / 4 * 1e12
let step = (tlast - tfirst) / 31 * 1e12
echo "cell_ps = $&cell"
echo "step_ps = $&step"

* STEP SPREAD
let shortest = 1
let longest = 0
let before = tfirst
let k = 1
while k < 32
  meas tran tap when v(s$&k)=$&half rise=1
  let gap = tap - before
  if gap < shortest
    let shortest = gap
  end
  if gap > longest
    let longest = gap
  end
  let before = tap
  let k = k + 1
end
let shortest = shortest * 1e12
let longest = longest * 1e12
echo "step_min_ps = $&shortest"
echo "step_max_ps = $&longest"
.endc
.end
