* Behavioural divider, not a circuit: counts rising DCO edges and gives DIV as an event and as a level
.subckt div_model CK DIVD DIV
+ ratio=32 delay=1p edge=30p

adivide CK DIVD divide
.model divide d_fdiv(div_factor={ratio} high_cycles={ratio/2} i_count=0 rise_delay={delay} fall_delay={delay})

alevel [DIVD] [DIV] level
.model level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={edge} t_fall={edge})
.ends div_model
