PUFLOC loop on behavioural DCO, divider and TDC with the RTL logic
* Behavioural bench: DCO, divide by 32 and TDC are models; only the logic is the design, run through d_cosim

.option num_threads=1
.option method=trap
.option klu

.include $ROOT/benches/behavioural/dco_model.sp
.include $ROOT/benches/behavioural/div_model.sp
.include $ROOT/benches/behavioural/tdc_model.sp
.include $ROOT/benches/logic_cosim.sp

* LOOP
.param vdd=1.8
.param f_ref=125meg f_lock=4g tdc_step=7p tdc_offset=100p div_delay=150p
.param fine_step=150k band_step=16meg band_lock=32 fine_lock=256
.param f_base={f_lock - band_step*band_lock - fine_step*fine_lock}
.param gain={nint(64*(150k/fine_step)*(tdc_step/7p))}

* START
* The presets are the lock codes of the model above, put off by fine_offset codes, and the first divider
* edge is placed phase_error TDC steps late. The logic drives the codes about 100 ps after time zero, so
* the DCO loses some phase first and the error seen at the first cycle is larger (start_error).
.param fine_offset=0 phase_error=5 ref_step=0 t_step=1.2u
.param t_div0={0.5/f_lock + div_delay}
.param t_ref0={1/f_ref + t_div0 - tdc_offset - (16 + phase_error)*tdc_step}
.param ref_phase={1.5 - t_ref0*f_ref}

* REFERENCE
* The reference is a d_osc event source, so that its edges reach the TDC model exactly; a one-cycle
* frequency bump at t_step gives a phase step of ref_step seconds.
vreference_control reference_control 0 pwl(0 0 {t_step} 0 {t_step+1p} {ref_step*f_ref*f_ref} {t_step+1/f_ref} {ref_step*f_ref*f_ref} {t_step+1/f_ref+1p} 0)
areference reference_control refd reference
.model reference d_osc(cntl_array=[0 1] freq_array=[{f_ref} {f_ref+1}] duty_cycle=0.5 init_phase={360*ref_phase}
+ rise_delay=1e-15 fall_delay=1e-15)
aref_level [refd] [ref] level
.model level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
vdd vdd 0 {vdd}
vrstn rstn 0 pwl(0 0 20n 0 20.03n {vdd})
vcmp cmp 0 0

* BLOCKS
xdco ck vdd 0 band0 band1 band2 band3 band4 band5 ft0 ft1 ft2 ft3 ft4 ft5
+ ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17
+ ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29
+ ft30 fb0 fb1 fb2 fb3 dco_model
+ f_base={f_base} band_step={band_step} fine_step={fine_step} unit_step={16*fine_step}
xdiv ck divd div div_model delay={div_delay}
xtdc refd divd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 qref
+ tdc_model
+ step={tdc_step} offset={tdc_offset}
xlogic ref div rstn cmp q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 qref
+ band0 band1 band2 band3 band4 band5 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9
+ ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25
+ ft26 ft27 ft28 ft29 ft30 fb0 fb1 fb2 fb3 rat0 rat1 rat2 rat3 replica0 replica1 replica2 replica3
+ search cmpen lock lol calfail vdd 0 logic_cosim
+ mode=1 band={band_lock} fine={fine_lock+fine_offset} gain={gain} rat=8

* OBSERVED CODES
bones ones 0 v = (v(q0) + v(q1) + v(q2) + v(q3) + v(q4) + v(q5) + v(q6) + v(q7) +
+ v(q8) + v(q9) + v(q10) + v(q11) + v(q12) + v(q13) + v(q14) + v(q15) +
+ v(q16) + v(q17) + v(q18) + v(q19) + v(q20) + v(q21) + v(q22) + v(q23) +
+ v(q24) + v(q25) + v(q26) + v(q27) + v(q28) + v(q29) + v(q30) + v(q31))/vdd
bfine fine 0 v = (16*(v(ft0) + v(ft1) + v(ft2) + v(ft3) + v(ft4) + v(ft5) + v(ft6) + v(ft7) +
+ v(ft8) + v(ft9) + v(ft10) + v(ft11) + v(ft12) + v(ft13) + v(ft14) + v(ft15) +
+ v(ft16) + v(ft17) + v(ft18) + v(ft19) + v(ft20) + v(ft21) + v(ft22) + v(ft23) +
+ v(ft24) + v(ft25) + v(ft26) + v(ft27) + v(ft28) + v(ft29) + v(ft30)) + 1*v(fb0)
+ + 2*v(fb1) + 4*v(fb2) + 8*v(fb3) )/vdd

.tran 5p 2u 0 5p

* MEASUREMENT NODES
* Parameters are not visible in .control, so the ones it needs are read from these nodes.
vt_div0 t_div0 0 {t_div0}
vt_start t_start 0 20n
vt_ref t_ref 0 {1/f_ref}

.control
run
let t_ref = v(t_ref)[0]
let t_start = v(t_start)[0]

* ERROR AND CODE EACH CYCLE
* Both are read in the middle of each reference cycle, well clear of the divider edge.
let cycles = floor((tran1.time[length(tran1.time) - 1] - v(t_div0)[0])/t_ref) - 1
let error = vector(cycles)
let code = vector(cycles)
let n = 0
while n < cycles
  let t = v(t_div0)[0] + (n + 0.5)*t_ref
  meas tran ones_now find v(ones) at=$&t
  meas tran fine_now find v(fine) at=$&t
  let error[n] = 2*ones_now - 33
  let code[n] = fine_now
  let n = n + 1
end

* LOCK
* Locked means |error| within 2 half codes over at least the last 64 cycles; settling is measured
* from the release of reset to the first cycle of that final run.
let last_bad = -1
let n = 0
while n < cycles
  if abs(error[n]) > 2
    let last_bad = n
  end
  let n = n + 1
end
let first = ceil((t_start - v(t_div0)[0])/t_ref)
let start_error = error[first]
let run_length = cycles - 1 - last_bad
let locked = run_length >= 64
let settling_us = (v(t_div0)[0] + (last_bad + 1)*t_ref - t_start)*1e6
let tail = code[cycles-64,cycles-1]
let fine_mean = mean(tail)
echo "loop_behavioural.start_error = $&start_error"
echo "loop_behavioural.locked = $&locked"
echo "loop_behavioural.settling_us = $&settling_us"
echo "loop_behavioural.fine_mean = $&fine_mean"
echo "loop_behavioural.locked_cycles = $&run_length"
.endc

.end
