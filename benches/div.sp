PUFLOC divider bench: buffer, div2 and ripple16 at 4 GHz, then a toggle-rate search
.option num_threads=1
.option method=trap
.option klu
.param fck=4e9

* SUPPLIES
VDD VDD 0 {vdd}
VDDDIV VDDDIV 0 {vdd}    $ dividers alone, for their power

* CLOCK
* One tank side is a sine of 0.5 V amplitude, a little under the design swing,
* behind 200 ohm, near the tank's resistance at resonance.
VCK TANK 0 sin({vdd/2} 0.5 {fck})
RCK TANK LN 200
XBUFFER LN CK VDD 0 buffer
CWCK CK 0 5f              $ buffer to div2

* DIVIDERS
XDIV2 CK CK2 CK2B VDDDIV 0 div2
XRIPPLE CK2 DIV Q0 Q1 Q2 Q3 VDDDIV 0 ripple16
CWCK2 CK2 0 3f            $ div2 to the first ripple stage

* DIV LOAD
* A copy of the samplers' clock entry (inv_4 into a trunk and four branch
* inv_4) stands for tdc_sampler, because DIV sees nothing past that entry
* inverter. With the whole sampler one run took over ten minutes.
XENTRY DIV 0 0 VDD VDD SCKB sky130_fd_sc_hd__inv_4
XBRANCH0 SCKB 0 0 VDD VDD SCK0 sky130_fd_sc_hd__inv_4
XBRANCH1 SCKB 0 0 VDD VDD SCK1 sky130_fd_sc_hd__inv_4
XBRANCH2 SCKB 0 0 VDD VDD SCK2 sky130_fd_sc_hd__inv_4
XBRANCH3 SCKB 0 0 VDD VDD SCK3 sky130_fd_sc_hd__inv_4
CWENTRY DIV 0 5f          $ sampler input route
CWTRUNK SCKB 0 12f        $ sampler trunk
CWDIV DIV 0 20f           $ divider to the samplers and the logic

.control
* RUN AT 4 GHZ
tran 5p 50n
let vsup = v(vdd)[0]
let half = vsup/2
let per = 0.25e-9

* The first DIV rise can come from the power-up state, so counting starts at
* the second.
let d2 = -1
let d6 = -1
meas tran d2 when v(div)=$&half rise=2
meas tran d6 when v(div)=$&half rise=6
let ratio = floor((d6 - d2)/per + 0.5)/4
if d2 lt 0 or d6 lt 0
  let ratio = 0
end
echo "ratio = $&ratio"

meas tran idiv avg i(vdddiv) from=$&d2 to=$&d6
let power = -idiv*vsup*1e3
echo "power_mw = $&power"

* DELAY TO DIV
* Each edge is traced back to the clock edge that made it, which lies within
* one period of that stage's clock. The buffer does not invert.
meas tran t4 when v(div)=$&half rise=3
let tw = t4 - 16*per
meas tran t3 when v(xripple.c3)=$&half rise=1 td=$&tw
let tw = t3 - 8*per
meas tran t2 when v(xripple.c2)=$&half rise=1 td=$&tw
let tw = t2 - 4*per
meas tran t1 when v(xripple.c1)=$&half rise=1 td=$&tw
let tw = t1 - 2*per
meas tran t0 when v(ck2)=$&half rise=1 td=$&tw
let tw = t0 - per
meas tran tck when v(ck)=$&half rise=1 td=$&tw
let tw = tck - per
meas tran tin when v(ln)=$&half rise=1 td=$&tw
let delay = (t4 - tck)*1e12
let total = (t4 - tin)*1e12
echo "ck_to_div_ps = $&delay"
echo "buffer_to_div_ps = $&total"

meas tran ckfall when v(ck)=$&half fall=1 td=$&tck
let duty = (ckfall - tck)/per*100
echo "ck_duty_pct = $&duty"

let lo = 0.2*vsup
let hi = 0.8*vsup
meas tran r20 when v(div)=$&lo rise=3
meas tran r80 when v(div)=$&hi rise=3
let rise = (r80 - r20)*1e12
echo "div_rise_ps = $&rise"

* TOGGLE-RATE SEARCH
* Short runs at rising CK rates, 0.5 GHz apart up to the first failure and
* then 0.1 GHz apart from the last pass. A rate passes when div2 and the
* first ripple stage both divide by two with full swing and CK itself swings
* to within 10% of the rails, so a failing clock driver never passes.
* The buffer's AC coupling is still settling in these short runs and moves
* the CK edges by up to a third of a period over the window. A missed or
* extra toggle moves them by a whole period, so the check allows half.
set fnow = 4e9
set fstep = 0.5e9
set fpass = 0
set fine = 0
while $fnow lt 12.01e9
  alterparam fck = $fnow
  reset
  let tstep = 0.02/$fnow
  let tstop = 56/$fnow
  tran $&tstep $&tstop
  let per = 1/$fnow
  let half = v(vdd)[0]/2
  let tsettle = 20*per
  let tstop = 56*per

  let qstart = -1
  let qend = -1
  let q0start = -1
  let q0end = -1
  meas tran qstart when v(ck2)=$&half rise=1 td=$&tsettle
  meas tran qend when v(ck2)=$&half rise=9 td=$&tsettle
  meas tran q0start when v(q0)=$&half rise=1 td=$&tsettle
  meas tran q0end when v(q0)=$&half rise=5 td=$&tsettle
  meas tran qlow min v(ck2) from=$&tsettle to=$&tstop
  meas tran qhigh max v(ck2) from=$&tsettle to=$&tstop
  meas tran cklow min v(ck) from=$&tsettle to=$&tstop
  meas tran ckhigh max v(ck) from=$&tsettle to=$&tstop
  let cycles = (qend - qstart)/per
  let cycles0 = (q0end - q0start)/per
  let swing = qlow lt 0.1*v(vdd)[0] and qhigh gt 0.9*v(vdd)[0]
  let clock = cklow lt 0.1*v(vdd)[0] and ckhigh gt 0.9*v(vdd)[0]
  let found = qstart gt 0 and qend gt 0 and q0start gt 0 and q0end gt 0
  let ok = found and abs(cycles - 16) lt 0.5 and abs(cycles0 - 16) lt 0.5 and swing and clock
  echo "div toggle search: $fnow Hz, pass $&ok"

  if ok
    set fpass = $fnow
  else
    if $fine eq 1
      break
    end
    if $fpass eq 0
      break
    end
    set fine = 1
    set fstep = 0.1e9
    set fnow = $fpass
  end
  let fnext = $fnow + $fstep
  set fnow = $&fnext
  destroy all
end

let fmax = $fpass/1e9
echo "f_max_ghz = $&fmax"
.endc
.end
