PUFLOC TDC resistor search ahead of the TDC runs
.include $HEADER
.include $NETLIST
.include $KITCELLS
.include tdc_tuning.sp
.param rspread=$RSPREAD
.option num_threads=1
.option method=trap
.option klu
.option trtol=1
.save v(cmpen) v(calfail) v(rat0) v(rat1) v(rat2) v(rat3)
.csparam supply={vdd}

* SUPPLY
VDD VDD 0 {vdd}

.control
* Keep period equal to the TDC deck's.
let period = 8e-9
let half = supply / 2
set bound = 4u
set maxstep = 100p

if tune_res_known = 0
  echo "Error: the resistor corner is not one the spread lines know"
  quit 1
end

* RESISTOR TUNING
* One transient, stopped at each step and resumed, because the logic's d_cosim
* library runs only once a deck. A second tran left every logic output at 0.
stop when v(cmpen) > $&half
tran 1p $bound 0 $maxstep
set search = $curplot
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
let done = {$search}.time[length({$search}.time) - 1]
let tune_ns = done * 1e9
echo "tune_ns = $&tune_ns"

* CODE
* The code is read where the TDC's REF would start, on the 8 ns grid at least
* 40 ns after the search, once the interpolator's code has settled.
let tread = period * ceil((done + 40e-9) / period)
stop when time > $&tread
setplot $search
resume
delete all
meas tran bit0 find v(rat0) at=$&tread
meas tran bit1 find v(rat1) at=$&tread
meas tran bit2 find v(rat2) at=$&tread
meas tran bit3 find v(rat3) at=$&tread
meas tran flag find v(calfail) at=$&tread
let code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half)
let tune_fail = flag gt half
echo "rat_code = $&code"
echo "tune_fail = $&tune_fail"
quit 0
.endc
.end
