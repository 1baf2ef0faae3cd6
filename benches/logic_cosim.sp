.subckt logic_cosim REF DIV RSTN CMP Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 QREF BAND0 BAND1 BAND2
+ BAND3 BAND4 BAND5 FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FT16
+ FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24 FT25 FT26 FT27 FT28 FT29 FT30 FB0 FB1 FB2 FB3 RAT0
+ RAT1 RAT2 RAT3 REPLICA0 REPLICA1 REPLICA2 REPLICA3 SEARCH CMPEN LOCK LOL CALFAIL VDD VSS
+ mode=0 band=32 fine=256 gain=64 rat=8

* LOGIC
* Only one instance can run in a deck, because the Verilator shim keeps its
* output history in static storage shared by every instance of the library.
* The third word carries the duty trim, which the DCC bench wires itself, so
* here its inputs are held low and its outputs go nowhere. Element 66 is QREF.
a_logic [ d_ref d_div d_rstn d_cmp d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10
+ d_q11 d_q12 d_q13 d_q14 d_q15 d_q16 d_q17 d_q18 d_q19 d_q20 d_q21 d_q22 d_q23 d_q24 d_q25
+ d_q26 d_q27 d_q28 d_q29 d_q30 d_q31 d_mode d_preset_band0 d_preset_band1 d_preset_band2
+ d_preset_band3 d_preset_band4 d_preset_band5 d_preset_fine0 d_preset_fine1 d_preset_fine2
+ d_preset_fine3 d_preset_fine4 d_preset_fine5 d_preset_fine6 d_preset_fine7 d_preset_fine8
+ d_preset_gain0 d_preset_gain1 d_preset_gain2 d_preset_gain3 d_preset_gain4 d_preset_gain5
+ d_preset_gain6 d_preset_gain7 d_preset_rat0 d_preset_rat1 d_preset_rat2 d_preset_rat3
+ d_low d_low d_qref d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+ d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+ d_low d_low ]
+ [ d_band0 d_band1 d_band2 d_band3 d_band4 d_band5 d_ft0 d_ft1 d_ft2 d_ft3 d_ft4 d_ft5
+ d_ft6 d_ft7 d_ft8 d_ft9 d_ft10 d_ft11 d_ft12 d_ft13 d_ft14 d_ft15 d_ft16 d_ft17 d_ft18
+ d_ft19 d_ft20 d_ft21 d_ft22 d_ft23 d_ft24 d_ft25 d_ft26 d_ft27 d_ft28 d_ft29 d_ft30 d_fb0
+ d_fb1 d_fb2 d_fb3 d_rat0 d_rat1 d_rat2 d_rat3 d_replica0 d_replica1 d_replica2 d_replica3
+ d_search d_cmpen d_lock d_lol d_calfail d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5
+ d_fine6 d_fine7 d_fine8 d_released
+ d_dcc0 d_dcc1 d_dcc2 d_dcc3 d_dcc4 d_dcc_cmp_en d_spare70 d_spare71 d_spare72 d_spare73
+ d_spare74 d_spare75 d_spare76 d_spare77 d_spare78 d_spare79 d_spare80 d_spare81 d_spare82
+ d_spare83 d_spare84 d_spare85 d_spare86 d_spare87 d_spare88 d_spare89 d_spare90 d_spare91
+ d_spare92 d_spare93 d_spare94 d_spare95 ] pufloc_logic
.model pufloc_logic d_cosim simulation="$ROOT/build/cosim/pufloc_cosim.so" delay=100p

* INPUT BRIDGES
a_inputs [ REF DIV RSTN CMP Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17
+ Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 QREF ]
+ [ d_ref d_div d_rstn d_cmp d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11
+ d_q12 d_q13 d_q14 d_q15 d_q16 d_q17 d_q18 d_q19 d_q20 d_q21 d_q22 d_q23 d_q24 d_q25 d_q26
+ d_q27 d_q28 d_q29 d_q30 d_q31 d_qref ] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

a_low [ VSS ] [ d_low ] logic_level

* PIN LOADS
cref REF VSS 10f  $ clock tree root and its wire
cdiv DIV VSS 10f  $ clock tree root and its wire
crstn RSTN VSS 3f  $ flop pin and short wire
ccmp CMP VSS 3f  $ flop pin and short wire
cq0 Q0 VSS 3f  $ flop pin and short wire
cq1 Q1 VSS 3f  $ flop pin and short wire
cq2 Q2 VSS 3f  $ flop pin and short wire
cq3 Q3 VSS 3f  $ flop pin and short wire
cq4 Q4 VSS 3f  $ flop pin and short wire
cq5 Q5 VSS 3f  $ flop pin and short wire
cq6 Q6 VSS 3f  $ flop pin and short wire
cq7 Q7 VSS 3f  $ flop pin and short wire
cq8 Q8 VSS 3f  $ flop pin and short wire
cq9 Q9 VSS 3f  $ flop pin and short wire
cq10 Q10 VSS 3f  $ flop pin and short wire
cq11 Q11 VSS 3f  $ flop pin and short wire
cq12 Q12 VSS 3f  $ flop pin and short wire
cq13 Q13 VSS 3f  $ flop pin and short wire
cq14 Q14 VSS 3f  $ flop pin and short wire
cq15 Q15 VSS 3f  $ flop pin and short wire
cq16 Q16 VSS 3f  $ flop pin and short wire
cq17 Q17 VSS 3f  $ flop pin and short wire
cq18 Q18 VSS 3f  $ flop pin and short wire
cq19 Q19 VSS 3f  $ flop pin and short wire
cq20 Q20 VSS 3f  $ flop pin and short wire
cq21 Q21 VSS 3f  $ flop pin and short wire
cq22 Q22 VSS 3f  $ flop pin and short wire
cq23 Q23 VSS 3f  $ flop pin and short wire
cq24 Q24 VSS 3f  $ flop pin and short wire
cq25 Q25 VSS 3f  $ flop pin and short wire
cq26 Q26 VSS 3f  $ flop pin and short wire
cq27 Q27 VSS 3f  $ flop pin and short wire
cq28 Q28 VSS 3f  $ flop pin and short wire
cq29 Q29 VSS 3f  $ flop pin and short wire
cq30 Q30 VSS 3f  $ flop pin and short wire
cq31 Q31 VSS 3f  $ flop pin and short wire
cqref QREF VSS 3f  $ flop pin and short wire

* PRESET LEVELS
v_mode lv_mode VSS {mode}
v_preset_band0 lv_preset_band0 VSS {floor(band/1)-2*floor(band/2)}
v_preset_band1 lv_preset_band1 VSS {floor(band/2)-2*floor(band/4)}
v_preset_band2 lv_preset_band2 VSS {floor(band/4)-2*floor(band/8)}
v_preset_band3 lv_preset_band3 VSS {floor(band/8)-2*floor(band/16)}
v_preset_band4 lv_preset_band4 VSS {floor(band/16)-2*floor(band/32)}
v_preset_band5 lv_preset_band5 VSS {floor(band/32)-2*floor(band/64)}
v_preset_fine0 lv_preset_fine0 VSS {floor(fine/1)-2*floor(fine/2)}
v_preset_fine1 lv_preset_fine1 VSS {floor(fine/2)-2*floor(fine/4)}
v_preset_fine2 lv_preset_fine2 VSS {floor(fine/4)-2*floor(fine/8)}
v_preset_fine3 lv_preset_fine3 VSS {floor(fine/8)-2*floor(fine/16)}
v_preset_fine4 lv_preset_fine4 VSS {floor(fine/16)-2*floor(fine/32)}
v_preset_fine5 lv_preset_fine5 VSS {floor(fine/32)-2*floor(fine/64)}
v_preset_fine6 lv_preset_fine6 VSS {floor(fine/64)-2*floor(fine/128)}
v_preset_fine7 lv_preset_fine7 VSS {floor(fine/128)-2*floor(fine/256)}
v_preset_fine8 lv_preset_fine8 VSS {floor(fine/256)-2*floor(fine/512)}
v_preset_gain0 lv_preset_gain0 VSS {floor(gain/1)-2*floor(gain/2)}
v_preset_gain1 lv_preset_gain1 VSS {floor(gain/2)-2*floor(gain/4)}
v_preset_gain2 lv_preset_gain2 VSS {floor(gain/4)-2*floor(gain/8)}
v_preset_gain3 lv_preset_gain3 VSS {floor(gain/8)-2*floor(gain/16)}
v_preset_gain4 lv_preset_gain4 VSS {floor(gain/16)-2*floor(gain/32)}
v_preset_gain5 lv_preset_gain5 VSS {floor(gain/32)-2*floor(gain/64)}
v_preset_gain6 lv_preset_gain6 VSS {floor(gain/64)-2*floor(gain/128)}
v_preset_gain7 lv_preset_gain7 VSS {floor(gain/128)-2*floor(gain/256)}
v_preset_rat0 lv_preset_rat0 VSS {floor(rat/1)-2*floor(rat/2)}
v_preset_rat1 lv_preset_rat1 VSS {floor(rat/2)-2*floor(rat/4)}
v_preset_rat2 lv_preset_rat2 VSS {floor(rat/4)-2*floor(rat/8)}
v_preset_rat3 lv_preset_rat3 VSS {floor(rat/8)-2*floor(rat/16)}
a_presets [ lv_mode lv_preset_band0 lv_preset_band1 lv_preset_band2 lv_preset_band3
+ lv_preset_band4 lv_preset_band5 lv_preset_fine0 lv_preset_fine1 lv_preset_fine2
+ lv_preset_fine3 lv_preset_fine4 lv_preset_fine5 lv_preset_fine6 lv_preset_fine7
+ lv_preset_fine8 lv_preset_gain0 lv_preset_gain1 lv_preset_gain2 lv_preset_gain3
+ lv_preset_gain4 lv_preset_gain5 lv_preset_gain6 lv_preset_gain7 lv_preset_rat0
+ lv_preset_rat1 lv_preset_rat2 lv_preset_rat3 ]
+ [ d_mode d_preset_band0 d_preset_band1 d_preset_band2 d_preset_band3 d_preset_band4
+ d_preset_band5 d_preset_fine0 d_preset_fine1 d_preset_fine2 d_preset_fine3 d_preset_fine4
+ d_preset_fine5 d_preset_fine6 d_preset_fine7 d_preset_fine8 d_preset_gain0 d_preset_gain1
+ d_preset_gain2 d_preset_gain3 d_preset_gain4 d_preset_gain5 d_preset_gain6 d_preset_gain7
+ d_preset_rat0 d_preset_rat1 d_preset_rat2 d_preset_rat3 ] logic_level
.model logic_level adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p

* OUTPUT BRIDGES
a_outputs [ d_band0 d_band1 d_band2 d_band3 d_band4 d_band5 d_ft0 d_ft1 d_ft2 d_ft3 d_ft4
+ d_ft5 d_ft6 d_ft7 d_ft8 d_ft9 d_ft10 d_ft11 d_ft12 d_ft13 d_ft14 d_ft15 d_ft16 d_ft17
+ d_ft18 d_ft19 d_ft20 d_ft21 d_ft22 d_ft23 d_ft24 d_ft25 d_ft26 d_ft27 d_ft28 d_ft29 d_ft30
+ d_fb0 d_fb1 d_fb2 d_fb3 d_rat0 d_rat1 d_rat2 d_rat3 d_replica0 d_replica1 d_replica2
+ d_replica3 d_search d_cmpen d_lock d_lol d_calfail d_fine0 d_fine1 d_fine2 d_fine3 d_fine4
+ d_fine5 d_fine6 d_fine7 d_fine8 d_released ]
+ [ BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11
+ FT12 FT13 FT14 FT15 FT16 FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24 FT25 FT26 FT27 FT28 FT29
+ FT30 FB0 FB1 FB2 FB3 RAT0 RAT1 RAT2 RAT3 REPLICA0 REPLICA1 REPLICA2 REPLICA3 SEARCH CMPEN
+ LOCK LOL CALFAIL FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 RELEASED ]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p input_load=1f
.ends logic_cosim
