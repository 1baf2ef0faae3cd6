* WHOLE RESISTOR SPREAD
* ngspice copies every kit parameter that calls GAUSS into each subcircuit, so
* neither alterparam nor a plain .param reaches it. These lines redefine the
* three poly parameters the same way, rebuilt from the resistor corner that
* sw_pw_rs shows, and give exactly the kit's values at rspread = 0.
.param rspread=0
.csparam rspread={rspread}
.param tune_res_high={sw_pw_rs > 4000 ? 1 : 0}
.param tune_res_low={sw_pw_rs < 3500 ? 1 : 0}
.param tune_res_known={abs(sw_pw_rs - 3816) < 1 || abs(sw_pw_rs - 4850) < 1 || abs(sw_pw_rs - 2800) < 1 ? 1 : 0}
.csparam tune_res_known={tune_res_known}
.param tune_scale={1 + rspread/100}
.param sw_sky130_fd_pr__res_high_po_rs={(325 + 45*tune_res_high - 48*tune_res_low)*tune_scale} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)
.param sw_sky130_fd_pr__res_xhigh_po_rs={(2000 + 300*tune_res_high - 300*tune_res_low)*tune_scale} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
.param sw_poly_head_res={(1 + 0.125*tune_res_high - 0.125*tune_res_low)*tune_scale} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
