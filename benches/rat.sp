PUFLOC resistor tuning search on the replica
.include ../circuits/tdc_rat.sp
.include logic_cosim.sp
.option num_threads=1
.option method=trap
.option klu

* CONDITIONS
.param rspread=0
.param r_target=2535.2           $ 13 strings at 63/16 of the REXT current, less the trim at tt
.param r_start=0.9694            $ 13 strings at the reset code 1000 at tt, over r_target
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
* RSTN rises at 60 ns. REF runs at 2 ns for the sequencer's bias count, which
* only counts edges while the comparator's clock is gated off and the bias
* starts settled from the operating point. The real 8 ns REF takes over at
* 310 ns, about eight cycles before the search starts.
VREFFAST refsource refslow pulse(0 {vdd} 60.9n 50p 50p 0.95n 2n 124)
VREFSLOW refslow 0 pulse(0 {vdd} 309.9n 100p 100p 3.9n 8n)
RREFCLK refsource refdrive 100
XREFBUF refdrive 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
VRSTN rstnsource 0 pwl(0 0 60n 0 60.1n {vdd})
RRSTN rstnsource rstn 100
VDIV div 0 0

* LOGIC
XLOGIC ref div rstn cmp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ band0 band1 band2 band3 band4 band5 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12
+ ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30
+ fb0 fb1 fb2 fb3 rat0 rat1 rat2 rat3 replicalogic0 replicalogic1 replicalogic2 replicalogic3
+ searchlogic cmpenlogic lock lol calfail vdd 0 logic_cosim mode=0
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
CWRAT0 rat0 0 10f                      $ logic to the interpolator
CWRAT1 rat1 0 10f                      $ logic to the interpolator
CWRAT2 rat2 0 10f                      $ logic to the interpolator
CWRAT3 rat3 0 10f                      $ logic to the interpolator

* REPLICA
* As in the top level, the comparator is clocked by the inverted reference
* while CMPEN is high and decides half a cycle before the logic samples CMP.
XCMPCK ref cmpen 0 0 vdd vdd cmpck sky130_fd_sc_hd__nor2b_2
CWCMPCK cmpck 0 10f                    $ across the TDC to the replica
XRAT iref rext replica0 replica1 replica2 replica3 search cmpck cmp vdd 0 tdc_rat

.control
if rat_res_known = 0
  echo "Error: the resistor corner is not one the spread lines know"
end

* SEARCH
* The logic's outputs start at 0000 and reach the reset code 1000 within 3 ns,
* so the replica is read at 1000 over the last 8 ns before RSTN rises. CMPEN
* falls on the REF edge that ends the search, and the tuned replica (search
* leg out) is read over the REF cycle from 24 to 32 ns after it.
tran 50p 920n
meas tran start_top avg v(iref) from=50n to=58n
meas tran start_bottom avg v(xrat.bottom) from=50n to=58n
meas tran start_amps avg i(viref) from=50n to=58n
let half = v(vdd)[0]/2
meas tran search_start when v(cmpen)=$&half rise=1
meas tran done_time when v(cmpen)=$&half fall=1
if start_top gt 2*half or start_bottom lt -0.05 or start_amps lt 0
  echo "Error: the replica's operating point is not a physical one"
end
let read_from = done_time + 24n
let read_to = done_time + 32n
let read_at = done_time + 28n
if read_to gt 919n
  echo "Error: the search ended too late to be read"
end
meas tran tuned_top avg v(iref) from=$&read_from to=$&read_to
meas tran tuned_bottom avg v(xrat.bottom) from=$&read_from to=$&read_to
meas tran tuned_amps avg i(viref) from=$&read_from to=$&read_to
meas tran fail_level find v(calfail) at=$&read_at
meas tran search_level find v(search) at=$&read_at
meas tran bit0 find v(replica0) at=$&read_at
meas tran bit1 find v(replica1) at=$&read_at
meas tran bit2 find v(replica2) at=$&read_at
meas tran bit3 find v(replica3) at=$&read_at
meas tran interp0 find v(rat0) at=$&read_at
meas tran interp1 find v(rat1) at=$&read_at
meas tran interp2 find v(rat2) at=$&read_at
meas tran interp3 find v(rat3) at=$&read_at
meas tran clock_after max v(cmpck) from=$&read_from to=$&read_to
if search_level gt half
  echo "Error: the search leg was still in after the search"
end
if clock_after gt half
  echo "Error: the comparator was still clocked after the search"
end

let code = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half) + 8*(bit3 gt half)
let interp_code = (interp0 gt half) + 2*(interp1 gt half) + 4*(interp2 gt half) + 8*(interp3 gt half)
let search_ns = 1e9*(done_time - search_start)
let leg_spread = 100*((start_top - start_bottom)/start_amps/(r_start*r_target) - 1)
let replica_ohm = (tuned_top - tuned_bottom)/tuned_amps
let error = 100*abs(replica_ohm/r_target - 1)
let sign_change = fail_level lt half
echo "tuned_code = $&code"
echo "interp_code = $&interp_code"
echo "search_ns = $&search_ns"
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
