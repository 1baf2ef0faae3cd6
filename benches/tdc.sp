PUFLOC TDC core, tap times from one edge and code density from a REF to DIV vernier
.option num_threads=1
.option method=trap
.option klu
* Tight truncation-error control. With the default trtol the flip-flop
* decisions moved by several picoseconds from one cycle to the next, and
* equal taps gave code bins of 3 to 14 samples.
.option trtol=1
.include $ROOT/circuits/tdc_interp.sp

* VERNIER
* DIV runs slower than REF by step_ps a cycle, so its edge slides across every
* tap. The control block first finds the taps and then sets early_ps, the advance
* of the first DIV edge over REF, so the sweep starts just before tap 0.
* REF keeps its 125 MHz period because the line needs more than 2 ns of REF low
* to reset at ss. With a 4 ns period the next edge found the last cells still
* high and the codes below 3 vanished.
.param period=8n step_ps=1.25 early_ps=0 tstart=1n
.param tdiv={period+step_ps*1e-12}

* MISMATCH
* The kit's mismatch sections set MC_MM_SWITCH, which the sweep waits for.
.csparam mismatch={MC_MM_SWITCH}

* SUPPLY
VDD VDD 0 {vdd}
VSS VSS 0 0

* REF AND DIV DRIVERS
VREF REFS 0 pulse(0 {vdd} {tstart} 50p 50p {period/2-50p} {period})
RREF REFS REFR 200
XREF1 REFR VSS VSS VDD VDD REFB sky130_fd_sc_hd__inv_2
XREF2 REFB VSS VSS VDD VDD REF sky130_fd_sc_hd__inv_4
XSTART REF VSS VSS VDD VDD START sky130_fd_sc_hd__buf_8
VDIV DIVS 0 pulse(0 {vdd} {tstart-early_ps*1e-12} 50p 50p {period/2-50p} {tdiv})
RDIV DIVS DIVR 200
XDIV1 DIVR VSS VSS VDD VDD DIVB sky130_fd_sc_hd__inv_2
XDIV2 DIVB VSS VSS VDD VDD DIV sky130_fd_sc_hd__inv_4
CWREF REF VSS 10f       $ REF route to the TDC
CWSTART START VSS 5f    $ buffer to the line
CWDIVR DIV VSS 20f      $ divider output route

* TDC CORE
* RAT is held at 1000. The strings do not use it, and the RAT search has its own bench.
VRAT0 RAT0 0 0
VRAT1 RAT1 0 0
VRAT2 RAT2 0 0
VRAT3 RAT3 0 {vdd}
XLINE START D0 D1 D2 D3 D4 VDD VSS tdc_line
XINTERP D0 D1 D2 D3 D4 P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+ P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 P26 P27 P28 P29 P30 P31 RAT0 RAT1 RAT2 RAT3 VDD VSS tdc_interp
XSAMPLER P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23
+ P24 P25 P26 P27 P28 P29 P30 P31 DIV Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 VDD VSS tdc_sampler

* ALL-ONES OBSERVER
* Sums the flip-flop outputs for the stop condition only; it loads no net.
BQSUM qsum 0 v = (v(Q0) + v(Q1) + v(Q2) + v(Q3) + v(Q4) + v(Q5) + v(Q6) + v(Q7) + v(Q8) + v(Q9)
+ + v(Q10) + v(Q11) + v(Q12) + v(Q13) + v(Q14) + v(Q15) + v(Q16) + v(Q17) + v(Q18) + v(Q19)
+ + v(Q20) + v(Q21) + v(Q22) + v(Q23) + v(Q24) + v(Q25) + v(Q26) + v(Q27) + v(Q28) + v(Q29)
+ + v(Q30) + v(Q31)) / {vdd}

.control
* Keep these equal to the .param line.
let period = 8e-9
let step = 1.25e-12
let tstart = 1e-9
let trail = 90e-12

* ONE EDGE
* One edge gives the delay from the REF source to the D input of every
* flip-flop and from the DIV source to its clock, from which dnl.py takes the
* mean step. A flip-flop reads 1 only 20 ps (ff) to 45 ps (ss) after its D
* input crosses. Without mismatch that lag is the same at every tap, but
* mismatch moved it by up to 10 ps at tt, so the code density needs the sweep.
tran 1p 3n 0 5p
let half = v(VDD)[0] / 2
meas tran tcell0 when v(D0)=$&half rise=1
meas tran tcell4 when v(D4)=$&half rise=1
let cell = (tcell4 - tcell0) / 4 * 1e12
echo "cell_ps = $&cell"
echo "# tap data_ps clock_ps" > tdc_taps.txt
let k = 0
while k < 32
  let branch = floor(k / 8)
  meas tran tdata when v(xsampler.s$&k)=$&half rise=1
  meas tran tclock when v(xsampler.ck$&branch)=$&half rise=1
  let data = (tdata - tstart) * 1e12
  let clock = (tclock - tstart) * 1e12
  echo "$&k $&data $&clock" >> tdc_taps.txt
  if k = 0
    let tfirst = tdata
    let tclockfirst = tclock
  end
  let k = k + 1
end
let tlast = tdata

* PLAIN RUN
* Only the mismatch samples need the code density, so a plain run ends here.
if mismatch = 0
  quit 0
end

* SWEEP START
* The sweep starts a tenth of a cell after the first D input crosses. The
* bound on its length lies well past the last tap.
let lead = -cell * 1e-12 / 10
let early = tclockfirst - tfirst + lead
let span = tlast - tfirst + trail
let samples = floor(span / step) + 1
let early_ps = early * 1e12
set early = $&early
set samples = $&samples
set half = $&half
alterparam early_ps = $&early_ps
reset

* SWEEP
* The run stops as soon as every flip-flop holds a one, so no time is spent past
* the last tap. samples is only the upper bound. Vectors made after the first
* run stay with its plot, so the sweep takes them back from shell variables.
let tstop = tstart + ($samples + 1) * (period + step)
set tstop = $&tstop
stop when v(qsum) > 31.5
tran 20p $&tstop 0 200p
let early = $early
let half = $half
let tstop = $tstop
let tend = time[length(time) - 1]
let samples = floor((tend - tstart + early) / (period + step))
let ones = (v(Q0) gt half) + (v(Q1) gt half) + (v(Q2) gt half) + (v(Q3) gt half)
let ones = ones + (v(Q4) gt half) + (v(Q5) gt half) + (v(Q6) gt half) + (v(Q7) gt half)
let ones = ones + (v(Q8) gt half) + (v(Q9) gt half) + (v(Q10) gt half) + (v(Q11) gt half)
let ones = ones + (v(Q12) gt half) + (v(Q13) gt half) + (v(Q14) gt half) + (v(Q15) gt half)
let ones = ones + (v(Q16) gt half) + (v(Q17) gt half) + (v(Q18) gt half) + (v(Q19) gt half)
let ones = ones + (v(Q20) gt half) + (v(Q21) gt half) + (v(Q22) gt half) + (v(Q23) gt half)
let ones = ones + (v(Q24) gt half) + (v(Q25) gt half) + (v(Q26) gt half) + (v(Q27) gt half)
let ones = ones + (v(Q28) gt half) + (v(Q29) gt half) + (v(Q30) gt half) + (v(Q31) gt half)

* SAMPLES
* Each count is read 2 ns after its DIV edge, once the flip-flops have settled.
* The edge that stopped the run gave all ones.
echo "# delay_ps ones" > tdc_samples.txt
let n = 0
while n < samples
  let at = tstart - early + n * (period + step) + 2e-9
  meas tran count find ones at=$&at
  let delay = (n * step - early) * 1e12
  echo "$&delay $&count" >> tdc_samples.txt
  let n = n + 1
end
if tend < tstop - period
  let delay = (samples * step - early) * 1e12
  echo "$&delay 32" >> tdc_samples.txt
end
.endc
.end
