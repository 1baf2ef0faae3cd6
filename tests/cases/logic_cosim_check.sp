logic_cosim wrapper check through ngspice and the Verilated logic
.option num_threads=1
.option method=trap
.param vdd=1.8

* CASE
* check_case.sp holds the mode, the presets, the replica spread and the Q sources.
.include logic_cosim.sp
.include check_case.sp

* SUPPLY, CLOCKS AND RESET
vdd VDD 0 {vdd}
vref REF 0 pulse(0 {vdd} 0.5n 50p 50p 3.95n 8n)
vdiv DIV 0 pulse(0 {vdd} 2.5n 50p 50p 3.95n 8n)
vrstn RSTN 0 pwl(0 0 40n 0 40.05n {vdd})
vqref QREF 0 {vdd}                $ DIV comes while REF is high

* REPLICA AND COMPARATOR
* The replica is (0.823 + 0.025 code + 0.0127 SEARCH) of nominal times
* (1 + spread), settles through 5 ns, and CMP is high while it is above nominal.
brep rep 0 v=(0.823 + 0.025*((v(REPLICA0) > {vdd/2}) + 2*(v(REPLICA1) > {vdd/2})
+ + 4*(v(REPLICA2) > {vdd/2}) + 8*(v(REPLICA3) > {vdd/2})) + 0.0127*(v(SEARCH) > {vdd/2}))*(1 + spread)
rrep rep repf 5k
crep repf 0 1p
bcmp CMP 0 v={vdd}*(v(repf) > 1)

xlogic REF DIV RSTN CMP Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18
+ Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 QREF BAND0 BAND1 BAND2 BAND3 BAND4
+ BAND5 FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FT16 FT17 FT18 FT19
+ FT20 FT21 FT22 FT23 FT24 FT25 FT26 FT27 FT28 FT29 FT30 FB0 FB1 FB2 FB3 RAT0 RAT1 RAT2 RAT3
+ REPLICA0 REPLICA1 REPLICA2 REPLICA3 SEARCH CMPEN LOCK LOL CALFAIL VDD 0
+ logic_cosim mode={preset_mode} band={preset_band} fine={preset_fine} gain={preset_gain} rat={preset_rat}

.control
tran 0.25n 1.8u
linearize
wrdata check.txt v(ref) v(div) v(rstn) v(cmp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20)
+ v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(band0)
+ v(band1) v(band2) v(band3) v(band4) v(band5) v(ft0) v(ft1) v(ft2) v(ft3) v(ft4) v(ft5)
+ v(ft6) v(ft7) v(ft8) v(ft9) v(ft10) v(ft11) v(ft12) v(ft13) v(ft14) v(ft15) v(ft16)
+ v(ft17) v(ft18) v(ft19) v(ft20) v(ft21) v(ft22) v(ft23) v(ft24) v(ft25) v(ft26) v(ft27)
+ v(ft28) v(ft29) v(ft30) v(fb0) v(fb1) v(fb2) v(fb3) v(rat0) v(rat1) v(rat2) v(rat3)
+ v(replica0) v(replica1) v(replica2) v(replica3) v(search) v(cmpen) v(lock) v(lol) v(calfail)
+ v(xlogic.fine0) v(xlogic.fine1) v(xlogic.fine2) v(xlogic.fine3) v(xlogic.fine4)
+ v(xlogic.fine5) v(xlogic.fine6) v(xlogic.fine7) v(xlogic.fine8) v(xlogic.released)
.endc
.end
