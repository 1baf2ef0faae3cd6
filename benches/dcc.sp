PUFLOC duty-cycle corrector at 4 GHz: buffer, skew stage, RC detector and comparator, trimmed by the logic in d_cosim
.option num_threads=1
.option method=trap
.option klu

* SAVED NODES
.save v(clk) v(bout) v(VDD) v(dcc0) v(dcc1) v(dcc2) v(dcc3) v(dcc4) v(outp) v(outn) v(dcccmp)

* SUPPLY
VDD VDD 0 {vdd}
.csparam supply={vdd}

* CLOCK SOURCE
* A lopsided trapezoid through 100 ohm stands in for the tank and feeds the
* output buffer, which then gives the corrector its own edge rates. The buffer
* is AC-coupled and slices at the mean, so a plain change of high time barely
* reaches its output. A 100 ps ramp, 55 ps top and 20 ps fall gives 45 to 46 %
* at the buffer, and the same shape upside down 55 to 57.5 %.
VCLK clksource 0 pulse(0 {vdd} 0 100p 20p 55p 250p)
RCLK clksource tank 100
CTANK tank 0 20f                       $ tank node and its wire
XBUF tank bout VDD 0 buffer

* CORRECTOR
XSKEW bout clk dcc0 dcc1 dcc2 dcc3 dcc4 VDD 0 dcc_skew
CLOAD clk 0 200f                       $ the specified output load
XDET clk outp outn VDD 0 dcc_detector
XCMP outp outn cmpck dcccmp VDD 0 comparator
CWCMP dcccmp 0 10f                     $ comparator to the logic

* REFERENCE AND RESET
* REF rises at 4 ns and every 8 ns, exactly 32 output periods, and RSTN rises at 10 ns.
VREF refsource 0 pulse(0 {vdd} 4n 50p 50p 3.95n 8n)
RREF refsource refdrive 100
XREF1 refdrive 0 0 VDD VDD refb sky130_fd_sc_hd__inv_2
XREF2 refb 0 0 VDD VDD ref sky130_fd_sc_hd__inv_4
CWREF ref 0 10f                        $ reference route
VRSTN rstnsource 0 pwl(0 0 10n 0 10.1n {vdd})
RRSTN rstnsource rstn 100

* COMPARATOR CLOCK
* As for the tuning, the comparator decides on each falling REF edge while the
* trim holds its enable high.
XCMPCK ref dcccmpen 0 0 VDD VDD cmpck sky130_fd_sc_hd__nor2b_2
CWCMPCK cmpck 0 10f                    $ gate to the comparator

* LOGIC
* Only the DCC pins of the third word are wired. The trim request makes the
* bus master write TRIM on the third REF edge after RSTN rises.
a_logic [ d_ref d_low d_rstn d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+ d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+ d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+ d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+ d_low d_low d_dcccmp d_high d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+ d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+ d_low d_low d_low ]
+ [ d_o0 d_o1 d_o2 d_o3 d_o4 d_o5 d_o6 d_o7 d_o8 d_o9 d_o10 d_o11 d_o12 d_o13 d_o14 d_o15 d_o16
+ d_o17 d_o18 d_o19 d_o20 d_o21 d_o22 d_o23 d_o24 d_o25 d_o26 d_o27 d_o28 d_o29 d_o30 d_o31
+ d_o32 d_o33 d_o34 d_o35 d_o36 d_o37 d_o38 d_o39 d_o40 d_o41 d_o42 d_o43 d_o44 d_o45 d_o46
+ d_o47 d_o48 d_o49 d_o50 d_o51 d_o52 d_o53 d_o54 d_o55 d_o56 d_o57 d_o58 d_o59 d_o60 d_o61
+ d_o62 d_o63 d_dcc0 d_dcc1 d_dcc2 d_dcc3 d_dcc4 d_dcccmpen d_o70 d_o71 d_o72 d_o73 d_o74 d_o75
+ d_o76 d_o77 d_o78 d_o79 d_o80 d_o81 d_o82 d_o83 d_o84 d_o85 d_o86 d_o87 d_o88 d_o89 d_o90
+ d_o91 d_o92 d_o93 d_o94 d_o95 ] pufloc_logic
.model pufloc_logic d_cosim simulation="$ROOT/build/cosim/pufloc_cosim.so" delay=100p

a_inputs [ ref rstn dcccmp ] [ d_ref d_rstn d_dcccmp ] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
a_levels [ 0 VDD ] [ d_low d_high ] logic_level
.model logic_level adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p
a_outputs [ d_dcc0 d_dcc1 d_dcc2 d_dcc3 d_dcc4 d_dcccmpen ]
+ [ dcclogic0 dcclogic1 dcclogic2 dcclogic3 dcclogic4 dcccmpenlogic ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p input_load=1f
CREF ref 0 10f                         $ clock tree root and its wire
CRSTN rstn 0 3f                        $ flop pin and short wire
CDCCCMP dcccmp 0 3f                    $ flop pin and short wire

* CODE LINES
RDCC0 dcclogic0 dcc0 500               $ flop output
RDCC1 dcclogic1 dcc1 500               $ flop output
RDCC2 dcclogic2 dcc2 500               $ flop output
RDCC3 dcclogic3 dcc3 500               $ flop output
RDCC4 dcclogic4 dcc4 500               $ flop output
RDCCCMPEN dcccmpenlogic dcccmpen 500   $ flop output
CWDCC0 dcc0 0 10f                      $ logic to the skew stage
CWDCC1 dcc1 0 10f                      $ logic to the skew stage
CWDCC2 dcc2 0 10f                      $ logic to the skew stage
CWDCC3 dcc3 0 10f                      $ logic to the skew stage
CWDCC4 dcc4 0 10f                      $ logic to the skew stage
CWDCCCMPEN dcccmpen 0 5f               $ logic to the clock gate

.control
* SIGN OF THE INPUT ERROR
* The plain run has seed 1. Odd seeds turn the source over, so the duty starts
* high, and even ones keep it low. Each corner's eight mismatch samples then
* judge four of each sign.
let seed = $rndseed
let odd = seed - 2 * floor(seed / 2)
if odd > 0.5
  alter @vclk[pulse] = [ $&supply 0 0 100p 20p 55p 250p ]
  echo "input duty high"
else
  echo "input duty low"
end

* TRIM
* The search starts at 28 ns and decides every 80 ns. The run ends after two
* tracking steps (508 and 588 ns), so the last two codes hold for 80 and 32 ns.
tran 1p 620n 0 5p
wrdata dcc.txt v(clk) v(bout) v(VDD) v(dcc0) v(dcc1) v(dcc2) v(dcc3) v(dcc4) v(outp) v(outn)
.endc
.end
