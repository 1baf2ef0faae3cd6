* Behavioural DCO, not a circuit: frequency from the BAND, FT and FB levels, phase integrated by d_osc
.subckt dco_model CK RUN VSS BAND0 BAND1 BAND2 BAND3 BAND4 BAND5
+ FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FT16 FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24 FT25 FT26 FT27 FT28 FT29 FT30
+ FB0 FB1 FB2 FB3
+ f_base=3.4496e9 band_step=16e6 fine_step=150e3 unit_step=2.4e6 phase0=0 f_hold=4e9 ratio=1

* CODES
bband band VSS v = (1*v(BAND0,VSS) + 2*v(BAND1,VSS) + 4*v(BAND2,VSS) + 8*v(BAND3,VSS) + 16*v(BAND4,VSS) + 32*v(BAND5,VSS))/vdd
bunits units VSS v = (v(FT0,VSS) + v(FT1,VSS) + v(FT2,VSS) + v(FT3,VSS) + v(FT4,VSS) + v(FT5,VSS) + v(FT6,VSS) + v(FT7,VSS)
+ + v(FT8,VSS) + v(FT9,VSS) + v(FT10,VSS) + v(FT11,VSS) + v(FT12,VSS) + v(FT13,VSS) + v(FT14,VSS) + v(FT15,VSS)
+ + v(FT16,VSS) + v(FT17,VSS) + v(FT18,VSS) + v(FT19,VSS) + v(FT20,VSS) + v(FT21,VSS) + v(FT22,VSS) + v(FT23,VSS)
+ + v(FT24,VSS) + v(FT25,VSS) + v(FT26,VSS) + v(FT27,VSS) + v(FT28,VSS) + v(FT29,VSS) + v(FT30,VSS)
+ )/vdd
bbits bits VSS v = (1*v(FB0,VSS) + 2*v(FB1,VSS) + 4*v(FB2,VSS) + 8*v(FB3,VSS))/vdd

* OSCILLATOR
* The control is the frequency in GHz less 1, so that d_osc never sees zero at the first iteration.
* While RUN is low the model runs at f_hold whatever the codes, which keeps the start phase until the
* loop is let go. With ratio above 1, CK gives one edge for every ratio cycles of the DCO, which
* spares the simulator most of the 4 GHz events when only the divided clock is used.
bcodes codes VSS v = (f_base + band_step*v(band,VSS) + unit_step*v(units,VSS) + fine_step*v(bits,VSS))*1e-9
bcontrol control VSS v = ((v(RUN,VSS) > vdd/2) ? v(codes,VSS) : f_hold*1e-9) - 1
aosc control CK oscillator
.model oscillator d_osc(cntl_array=[0 10] freq_array=[{1e9/ratio} {11e9/ratio}] duty_cycle=0.5 init_phase={360*phase0}
+ rise_delay=1e-15 fall_delay=1e-15)
.ends dco_model
