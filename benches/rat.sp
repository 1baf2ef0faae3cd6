PUFLOC resistor tuning search on the replica
.include ../circuits/tdc_rat.sp
.include logic_cosim.sp
.option num_threads=1
.option method=trap
.option klu

* CONDITIONS
.param rspread=0
.param r_target=10k              $ segment design value, 10 kohm near code 0111
.param r_start=1.023             $ design value at the reset code 1000, over r_target
.csparam rspread={rspread}
.csparam r_target={r_target}
.csparam r_start={r_start}

* WHOLE RESISTOR SPREAD
* ngspice copies every kit parameter that calls GAUSS into each subcircuit, so
* neither alterparam nor a plain .param reaches it. These lines redefine the
* three poly parameters the same way, rebuilt from the resistor corner that
* sw_pw_rs shows, and give exactly the kit's values at rspread = 0.
.param rat_res_high={sw_pw_rs > 4000 ? 1 : 0}
.param rat_res_low={sw_pw_rs < 3500 ? 1 : 0}
.param rat_res_known={abs(sw_pw_rs - 3816) < 1 || abs(sw_pw_rs - 4850) < 1 || abs(sw_pw_rs - 2800) < 1 ? 1 : 0}
.csparam rat_res_known={rat_res_known}
.param rat_scale={1 + rspread/100}
.param sw_sky130_fd_pr__res_high_po_rs={(325 + 45*rat_res_high - 48*rat_res_low)*rat_scale} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)
.param sw_sky130_fd_pr__res_xhigh_po_rs={(2000 + 300*rat_res_high - 300*rat_res_low)*rat_scale} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
.param sw_poly_head_res={(1 + 0.125*rat_res_high - 0.125*rat_res_low)*rat_scale} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)

* SUPPLY
VDD vdd 0 {vdd}

* OFF-CHIP RESISTOR
RREXT rext 0 10k                 $ 0.1 % precision part
CREXT rext 0 2p                  $ pad, ESD and board

* BIAS
XBIAS rext irefb vref ibias vdd 0 bias
VIREF irefb iref 0
XMDCO ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ the DCO's mirror diode
CDCO ibias 0 20f                 $ the DCO's gate line

* REFERENCE CLOCK AND RESET
* REF rises every 8 ns from 10 ns, and RSTN rises at 60 ns.
VREFCLK refsource 0 pulse(0 {vdd} 5.9n 100p 100p 3.9n 8n)
RREFCLK refsource refdrive 100
XREFBUF refdrive 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
VRSTN rstnsource 0 pwl(0 0 60n 0 60.1n {vdd})
RRSTN rstnsource rstn 100
VDIV div 0 0

* LOGIC
XLOGIC ref div rstn cmp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ band0 band1 band2 band3 band4 band5 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12
+ ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30
+ fb0 fb1 fb2 fb3 ratlogic0 ratlogic1 ratlogic2 ratlogic3 searchlogic calfail ratdone vdd 0
+ logic_cosim run_rat=1 rat_preset=8
RRAT0 ratlogic0 rat0 500         $ flop output
RRAT1 ratlogic1 rat1 500         $ flop output
RRAT2 ratlogic2 rat2 500         $ flop output
RRAT3 ratlogic3 rat3 500         $ flop output
RSEARCH searchlogic search 500   $ flop output

* REPLICA
* As in the top level, the comparator is clocked by the inverted reference and
* decides half a cycle before the logic samples CMP.
XCMPCK ref 0 0 vdd vdd cmpck sky130_fd_sc_hd__inv_2
XRAT iref vref rat0 rat1 rat2 rat3 search cmpck cmp vdd 0 tdc_rat

* The voltage law of the short res_xhigh_po turns negative at a few volts, and
* the operating point once settled with 47 V inside the segment at -40 C.
.nodeset v(iref)=0.9 v(xrat.bottom)=0.01

.control
if rat_res_known = 0
  echo "Error: the resistor corner is not one the spread lines know"
end

* SEARCH
* The logic's outputs start at 0000 and reach the reset code 1000 within 3 ns,
* so the segment is read at 1000 over the last REF cycle before RSTN rises. The
* tuned replica is read over the REF cycle that ends at 690 ns, well after the
* slowest search.
tran 50p 690n
meas tran start_top avg v(iref) from=50n to=58n
meas tran start_bottom avg v(xrat.bottom) from=50n to=58n
meas tran start_amps avg i(viref) from=50n to=58n
meas tran tuned_top avg v(iref) from=682n to=690n
meas tran tuned_bottom avg v(xrat.bottom) from=682n to=690n
meas tran tuned_amps avg i(viref) from=682n to=690n
meas tran done_level find v(ratdone) at=689n
meas tran fail_level find v(calfail) at=689n
meas tran search_level find v(search) at=689n
meas tran bit0 find v(rat0) at=689n
meas tran bit1 find v(rat1) at=689n
meas tran bit2 find v(rat2) at=689n
meas tran bit3 find v(rat3) at=689n
meas tran done_time when v(ratdone)=0.9 rise=1

let half = v(vdd)[0]/2
if start_top gt 2*half or start_bottom lt -0.05 or start_amps lt 0
  echo "Error: the replica's operating point is not a physical one"
end
if done_level lt half or search_level gt half
  echo "Error: the search had not finished at 689 ns"
end

let code = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half) + 8*(bit3 gt half)
let leg_spread = 100*((start_top - start_bottom)/start_amps/(r_start*r_target) - 1)
let replica_ohm = (tuned_top - tuned_bottom)/tuned_amps
let error = 100*abs(replica_ohm/r_target - 1)
let sign_change = fail_level lt half
echo "tuned_code = $&code"
echo "leg_spread_pct = $&leg_spread"
echo "replica_ohm = $&replica_ohm"
if rspread = 0
  echo "kit_error_pct = $&error"
  echo "kit_sign_change = $&sign_change"
else
  echo "tuned_error_pct = $&error"
  echo "spread_sign_change = $&sign_change"
end
.endc
.end
