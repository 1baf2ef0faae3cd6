PUFLOC DCO band and fine sweep
.include ../circuits/dco_fine.sp
.include ../circuits/dco.sp
.option num_threads=1
.option method=trap
.option klu
.option reltol=1e-4
* Relax the step control so that every step is the 5 ps maximum. Steps cut at the
* buffer edges made the tank period scatter from cycle to cycle.
.option trtol=50

* SUPPLIES
* The bias block, the buffers and the divider have their own sources so that the
* DCO current reads alone.
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VDDD vddd 0 {vdd}

* BIAS
RREXT rext 0 10k                                        $ off-chip, 0.1 %
CREXT rext 0 2p                                         $ pad, ESD and board
XBIAS rext iref vref ibiasout vdda 0 bias
VIBIAS ibias ibiasout 0                                 $ reads the DCO's bias current

* RAT REPLICA LOAD
* A plain resistor stands in for tdc_rat, because the search tunes the replica
* stack to 2.54 kohm and the DCO only sees IREF through the bias mirror.
XRREP iref 0 0 sky130_fd_pr__res_high_po w=1 l=6.8      $ 2.54 kohm at tt
XCREP iref 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11       $ the replica's 0.25 pF
CIREF iref 0 10f                                        $ route to the replica
CVREF vref 0 12f                                        $ route and comparator gate

* TANK, BUFFERS AND LOADS
XCOIL lp ln 0 inductor_pi
XDCO lp ln vdd 0 ibias band0 band1 band2 seg0 seg1 seg2 seg3 seg4 seg5 seg6
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30
+ fb0 fb1 fb2 fb3 dco
XBUFP lp clkout vddb 0 buffer
XBUFN ln ck vddb 0 buffer
CLOAD clkout 0 200f
XDIV ck q qb vddd 0 div2

* START-UP KICK
IKICK lp 0 pulse(0 100u 0.1n 10p 10p 50p 1)

* CODE LINES
* Each line is a stepped source behind 10 kohm and its wire, as a flop would drive it. BAND5..3
* reach the bank as seven segment lines, as the retiming flip-flops give them.
VBAND0 bandsource0 0 0
RBAND0 bandsource0 band0 10k
CBAND0 band0 0 5f
VBAND1 bandsource1 0 0
RBAND1 bandsource1 band1 10k
CBAND1 band1 0 5f
VBAND2 bandsource2 0 0
RBAND2 bandsource2 band2 10k
CBAND2 band2 0 5f
VSEG0 segsource0 0 0
RSEG0 segsource0 seg0 10k
CSEG0 seg0 0 5f
VSEG1 segsource1 0 0
RSEG1 segsource1 seg1 10k
CSEG1 seg1 0 5f
VSEG2 segsource2 0 0
RSEG2 segsource2 seg2 10k
CSEG2 seg2 0 5f
VSEG3 segsource3 0 0
RSEG3 segsource3 seg3 10k
CSEG3 seg3 0 5f
VSEG4 segsource4 0 0
RSEG4 segsource4 seg4 10k
CSEG4 seg4 0 5f
VSEG5 segsource5 0 0
RSEG5 segsource5 seg5 10k
CSEG5 seg5 0 5f
VSEG6 segsource6 0 0
RSEG6 segsource6 seg6 10k
CSEG6 seg6 0 5f
VFT0 ftsource0 0 0
RFT0 ftsource0 ft0 10k
CFT0 ft0 0 5f
VFT1 ftsource1 0 0
RFT1 ftsource1 ft1 10k
CFT1 ft1 0 5f
VFT2 ftsource2 0 0
RFT2 ftsource2 ft2 10k
CFT2 ft2 0 5f
VFT3 ftsource3 0 0
RFT3 ftsource3 ft3 10k
CFT3 ft3 0 5f
VFT4 ftsource4 0 0
RFT4 ftsource4 ft4 10k
CFT4 ft4 0 5f
VFT5 ftsource5 0 0
RFT5 ftsource5 ft5 10k
CFT5 ft5 0 5f
VFT6 ftsource6 0 0
RFT6 ftsource6 ft6 10k
CFT6 ft6 0 5f
VFT7 ftsource7 0 0
RFT7 ftsource7 ft7 10k
CFT7 ft7 0 5f
VFT8 ftsource8 0 0
RFT8 ftsource8 ft8 10k
CFT8 ft8 0 5f
VFT9 ftsource9 0 0
RFT9 ftsource9 ft9 10k
CFT9 ft9 0 5f
VFT10 ftsource10 0 0
RFT10 ftsource10 ft10 10k
CFT10 ft10 0 5f
VFT11 ftsource11 0 0
RFT11 ftsource11 ft11 10k
CFT11 ft11 0 5f
VFT12 ftsource12 0 0
RFT12 ftsource12 ft12 10k
CFT12 ft12 0 5f
VFT13 ftsource13 0 0
RFT13 ftsource13 ft13 10k
CFT13 ft13 0 5f
VFT14 ftsource14 0 0
RFT14 ftsource14 ft14 10k
CFT14 ft14 0 5f
VFT15 ftsource15 0 0
RFT15 ftsource15 ft15 10k
CFT15 ft15 0 5f
VFT16 ftsource16 0 0
RFT16 ftsource16 ft16 10k
CFT16 ft16 0 5f
VFT17 ftsource17 0 0
RFT17 ftsource17 ft17 10k
CFT17 ft17 0 5f
VFT18 ftsource18 0 0
RFT18 ftsource18 ft18 10k
CFT18 ft18 0 5f
VFT19 ftsource19 0 0
RFT19 ftsource19 ft19 10k
CFT19 ft19 0 5f
VFT20 ftsource20 0 0
RFT20 ftsource20 ft20 10k
CFT20 ft20 0 5f
VFT21 ftsource21 0 0
RFT21 ftsource21 ft21 10k
CFT21 ft21 0 5f
VFT22 ftsource22 0 0
RFT22 ftsource22 ft22 10k
CFT22 ft22 0 5f
VFT23 ftsource23 0 0
RFT23 ftsource23 ft23 10k
CFT23 ft23 0 5f
VFT24 ftsource24 0 0
RFT24 ftsource24 ft24 10k
CFT24 ft24 0 5f
VFT25 ftsource25 0 0
RFT25 ftsource25 ft25 10k
CFT25 ft25 0 5f
VFT26 ftsource26 0 0
RFT26 ftsource26 ft26 10k
CFT26 ft26 0 5f
VFT27 ftsource27 0 0
RFT27 ftsource27 ft27 10k
CFT27 ft27 0 5f
VFT28 ftsource28 0 0
RFT28 ftsource28 ft28 10k
CFT28 ft28 0 5f
VFT29 ftsource29 0 0
RFT29 ftsource29 ft29 10k
CFT29 ft29 0 5f
VFT30 ftsource30 0 0
RFT30 ftsource30 ft30 10k
CFT30 ft30 0 5f
VFB0 fbsource0 0 0
RFB0 fbsource0 fb0 10k
CFB0 fb0 0 5f
VFB1 fbsource1 0 0
RFB1 fbsource1 fb1 10k
CFB1 fb1 0 5f
VFB2 fbsource2 0 0
RFB2 fbsource2 fb2 10k
CFB2 fb2 0 5f
VFB3 fbsource3 0 0
RFB3 fbsource3 fb3 10k
CFB3 fb3 0 5f

.control
* START-UP
* The first stop also fixes the tran plot that holds every vector below.
save v(vdd) v(lp) v(ln) v(clkout) v(q) i(vdd) i(vddb) i(vibias) l.xcoil.l1#branch
stop when time > 10p
tran 5p 2u 0 5p
let hi = v(vdd)[0]
let tnow = time[length(time)-1]

* PHASE A EVENTS
* Every band at both fine ends, bands in Gray order so that one bit moves at a
* time, each band's settling set by the bit that moved (ns), then one period.
compose gray values 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8 24 25 27 26 30 31 29 28 20 21 23 22 18 19 17 16 48 49 51 50 54 55 53 52 60 61 63 62 58 59 57 56 40 41 43 42 46 47 45 44 36 37 39 38 34 35 33 32
compose bandsettle values 0 1 1.5 1.2 2 1 1.5 1.2 3 1 1.5 1.2 2 1 1.5 1.2 4 1 1.5 1.2 2 1 1.5 1.2 2.5 1 1.5 1.2 2 1 1.5 1.2 6 1 1.5 1.2 2 1 1.5 1.2 3 1 1.5 1.2 2 1 1.5 1.2 3 1 1.5 1.2 2 1 1.5 1.2 2.5 1 1.5 1.2 2 1 1.5 1.2
let events = 128
let evband = vector(events)
let evfine = vector(events)
let evsettle = vector(events)
let evperiods = vector(events)
let j = 0
while j lt events
  let i = floor(j/2)
  let evband[j] = gray[i]
  let first = 511*(i - 2*floor(i/2))
  let evfine[j] = first + (511 - 2*first)*(j - 2*i)
  let evsettle[j] = 0.3e-9
  if j eq 2*i
    let evsettle[j] = bandsettle[i]*1e-9
  end
  let evperiods[j] = 1
  let j = j + 1
end
let evsettle[0] = 8e-9
let flow = vector(64)
let fhigh = vector(64)

let phase = 1
while phase le 4

* EVENT LOOP
* Set every line, wait, then time a whole number of periods of the coil current.
* Each rising zero crossing is placed by inverse cubic interpolation through the
* four points around it, because a straight line between two points of the
* 5 ps grid misplaced crossings of the tank voltage by up to 20 fs.
  let n = length(evband)
  let fmeas = vector(n)
  let j = 0
  while j lt n
    let b = evband[j]
    let k = 0
    while k lt 3
      let level = hi*(floor(b/2^k) - 2*floor(b/2^(k+1)))
      alter vband$&k dc = $&level
      let k = k + 1
    end
    let k = 0
    while k lt 7
      let level = hi*(floor(b/8) gt k)
      alter vseg$&k dc = $&level
      let k = k + 1
    end
    let units = floor(evfine[j]/16)
    let rest = evfine[j] - 16*units
    let k = 0
    while k lt 31
      let level = hi*(k lt units)
      alter vft$&k dc = $&level
      let k = k + 1
    end
    let k = 0
    while k lt 4
      let level = hi*(floor(rest/2^k) - 2*floor(rest/2^(k+1)))
      alter vfb$&k dc = $&level
      let k = k + 1
    end
    let tnow = tnow + evsettle[j]
    let tstart = tnow
    delete all
    stop when time > $&tnow
    resume

* WINDOW END
* The last rising crossing and the one before it place the crossings to come, so
* the run stops 20 ps past the last crossing that the window needs. The guess only
* has to be within a third of a period.
    let coil = l.xcoil.l1#branch
    let periodguess = 0.25e-9
    if j gt 0
      let periodguess = 1/fmeas[j-1]
    end
    meas tran lastrise when coil=0 rise=last
    let back = lastrise - 1.5*periodguess
    meas tran beforelast when coil=0 rise=1 td=$&back
    let period = lastrise - beforelast
    let ahead = evperiods[j] + 1
    if lastrise + period lt tstart + 0.05*period
      let ahead = ahead + 1
    end
    let tnow = lastrise + ahead*period*1.02 + 20e-12
    delete all
    stop when time > $&tnow
    resume

    let coil = l.xcoil.l1#branch
    let last = length(time) - 1
    let edges = vector(2)
    let e = 0
    while e lt 2
      let rise = 1 + e*evperiods[j]
      let crossing = 0
      meas tran crossing when coil=0 rise=$&rise td=$&tstart
      let i = floor(mean(time le crossing)*length(time) + 0.5) - 1
      if crossing le tstart or i lt 1 or i gt last - 2
        echo "Error: crossing $&rise of event $&j does not lie inside its window"
        quit 1
      end
      let x = coil[i-1, i+2]
      let t = time[i-1, i+2]
      let w0 = x[1]*x[2]*x[3]/((x[1]-x[0])*(x[2]-x[0])*(x[3]-x[0]))
      let w1 = x[0]*x[2]*x[3]/((x[0]-x[1])*(x[2]-x[1])*(x[3]-x[1]))
      let w2 = x[0]*x[1]*x[3]/((x[0]-x[2])*(x[1]-x[2])*(x[3]-x[2]))
      let w3 = x[0]*x[1]*x[2]/((x[0]-x[3])*(x[1]-x[3])*(x[2]-x[3]))
      let edges[e] = t[0]*w0 + t[1]*w1 + t[2]*w2 + t[3]*w3
      let e = e + 1
    end
    let fmeas[j] = evperiods[j]/(edges[1] - edges[0])
    let j = j + 1
  end

  if phase eq 1

* BAND RANGES
    let j = 0
    while j lt events
      let b = evband[j]
      if evfine[j] eq 0
        let flow[b] = fmeas[j]
      else
        let fhigh[b] = fmeas[j]
      end
      let j = j + 1
    end
    let flowest = flow[0]/1e9
    let fhighest = fhigh[63]/1e9
    echo "f_low_ghz = $&flowest"
    echo "f_high_ghz = $&fhighest"

* OVERLAP
    let overlap = 100
    let b = 0
    while b lt 63
      let narrow = fhigh[b] - flow[b]
      if fhigh[b+1] - flow[b+1] lt narrow
        let narrow = fhigh[b+1] - flow[b+1]
      end
      let share = 100*(fhigh[b] - flow[b+1])/narrow
      if share lt overlap
        let overlap = share
      end
      let b = b + 1
    end
    echo "overlap_min_pct = $&overlap"

* BANDS THAT REACH 3.90 TO 4.10 GHZ
* The highest of them has the largest fine steps. The lock band holds 4.000 GHz
* nearest the middle of its fine range.
    let bandtop = -1
    let bandlock = -1
    let reachlow = 64
    let reachhigh = -1
    let best = 1
    let b = 0
    while b lt 64
      if flow[b] le 4.1e9 and fhigh[b] ge 3.9e9
        if bandtop lt 0
          let bandtop = b
        end
        if fhigh[b] gt fhigh[bandtop]
          let bandtop = b
        end
        if b lt reachlow
          let reachlow = b
        end
        if b gt reachhigh
          let reachhigh = b
        end
      end
      if flow[b] le 4e9 and fhigh[b] ge 4e9
        let place = abs((4e9 - flow[b])/(fhigh[b] - flow[b]) - 0.5)
        if place lt best
          let best = place
          let bandlock = b
        end
      end
      let b = b + 1
    end
    if bandtop lt 0 or bandlock lt 0
      echo "Error: no band reaches 3.90 to 4.10 GHz with 4.000 GHz inside it"
      quit 1
    end
    let bandstep = (flow[reachhigh] - flow[reachlow] + fhigh[reachhigh] - fhigh[reachlow])/2/(reachhigh - reachlow)/1e6
    echo "band_step_mhz = $&bandstep"
    echo "band_top = $&bandtop"

* PHASE B EVENTS
* Every thermometer boundary and the binary carries, in the highest band, with
* the step from 15 to 16 taken four times for the noise floor. The band change
* before them opens several bits, which creep to within 2 kHz in 16 ns at ss.
    compose codes values 0 1 2 3 4 7 8 15 16 15 16 15 16 15 16 31 32 47 48 63 64 79 80 95 96 111 112 127 128 143 144 159 160 175 176 191 192 207 208 223 224 239 240 255 256 271 272 287 288 303 304 319 320 335 336 351 352 367 368 383 384 399 400 415 416 431 432 447 448 463 464 479 480 495 496
    let n = length(codes)
    let evband = vector(n)*0 + bandtop
    let evfine = codes
    let evsettle = vector(n)*0 + 1.5e-9
    let evsettle[0] = 16e-9
    let evperiods = vector(n)*0 + 3
  end

  if phase eq 2

* FINE STEPS
    let stepmax = 0
    let stepmin = 1e12
    let j = 1
    while j lt n
      if evfine[j] eq evfine[j-1] + 1
        let step = fmeas[j] - fmeas[j-1]
        if abs(step) gt stepmax
          let stepmax = abs(step)
        end
        if step lt stepmin
          let stepmin = step
        end
      end
      let j = j + 1
    end
    let stepmax = stepmax/1e3
    let stepmin = stepmin/1e3
    echo "fine_step_max_khz = $&stepmax"
    echo "fine_step_min_khz = $&stepmin"

* NOISE FLOOR
* Sample deviation of the four readings of the step from 15 to 16.
    let repeats = vector(4)
    let count = 0
    let j = 1
    while j lt n
      if evfine[j] eq 16 and evfine[j-1] eq 15
        let repeats[count] = fmeas[j] - fmeas[j-1]
        let count = count + 1
      end
      let j = j + 1
    end
    if count ne 4
      echo "Error: the step from 15 to 16 was read $&count times, not 4"
      quit 1
    end
    let noise = sqrt(mean((repeats - mean(repeats))^2)*4/3)/1e3
    echo "step_noise_khz = $&noise"

* PHASE C EVENTS
* Two codes 64 apart around the linear estimate of 4.000 GHz in the lock band.
    let guess = 511*(4e9 - flow[bandlock])/(fhigh[bandlock] - flow[bandlock])
    let codelow = floor(guess) - 32
    if codelow lt 0
      let codelow = 0
    end
    if codelow gt 447
      let codelow = 447
    end
    let evband = vector(2)*0 + bandlock
    let evfine = vector(2)*0 + codelow
    let evfine[1] = codelow + 64
    let evsettle = vector(2)*0 + 1e-9
    let evsettle[0] = 12e-9
    let evperiods = vector(2)*0 + 12
  end

  if phase eq 3
    let kfine = (fmeas[1] - fmeas[0])/64
    let kfinekhz = kfine/1e3
    echo "kfine_khz = $&kfinekhz"
    let code4g = floor((4e9 - fmeas[0])/kfine + 0.5) + codelow
    if code4g lt 0
      let code4g = 0
    end
    if code4g gt 511
      let code4g = 511
    end
* CODE FOR 4.000 GHZ
* Trapezoidal integration at 5 ps lowers the tank frequency by about 0.13 %, so
* these codes hold only for runs at the same step.
    echo "band_4g = $&bandlock"
    echo "fine_4g = $&code4g"
    let evband = vector(2)*0 + bandlock
    let evfine = vector(2)*0 + code4g
    let evsettle = vector(2)*0
    let evsettle[0] = 1e-9
    let evperiods = vector(2)*0 + 12
  end

  if phase eq 4

* OPERATING POINT AT 4 GHZ
    let f4g = fmeas[1]/1e9
    echo "f_4g_ghz = $&f4g"
* Averages over the 12 whole periods of the last window.
    let wfrom = edges[0]
    let wto = edges[1]
    meas tran current avg i(vdd) from=$&wfrom to=$&wto
    meas tran buffers avg i(vddb) from=$&wfrom to=$&wto
    meas tran bias avg i(vibias) from=$&wfrom to=$&wto
    let diff = v(lp) - v(ln)
    meas tran swing max diff from=$&wfrom to=$&wto
    let common = (v(lp) + v(ln))/2
    meas tran level avg common from=$&wfrom to=$&wto
    meas tran clocklow min v(clkout) from=$&wfrom to=$&wto
    meas tran clockhigh max v(clkout) from=$&wfrom to=$&wto
    let currentma = -current*1e3
    let buffersma = -buffers*1e3
    let biasua = bias*1e6
    let clockswing = clockhigh - clocklow
    echo "current_ma = $&currentma"
    echo "buffer_current_ma = $&buffersma"
    echo "bias_ua = $&biasua"
    echo "swing_v = $&swing"
    echo "common_mode_v = $&level"
    echo "clock_swing_v = $&clockswing"
  end
  let phase = phase + 1
end

.endc
.end
