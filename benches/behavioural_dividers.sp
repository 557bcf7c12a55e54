* Included ahead of the circuits, these definitions replace the transistor dividers of the same names.

.subckt stave_div2 clk q q_b vddd vss
aclock [clk] [clock_digital] threshold
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
adivide clock_digital q_digital divide
.model divide d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=40p fall_delay=40p)
ainvert q_digital q_b_digital invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)
aoutputs [q_digital q_b_digital] [q q_b] rail
.model rail dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends

.subckt stave_div3 clk q vddd vss
aclock [clk] [clock_digital] threshold
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
adivide clock_digital q_digital divide
.model divide d_fdiv(div_factor=3 high_cycles=1 i_count=0 rise_delay=40p fall_delay=40p)
aoutputs [q_digital] [q] rail
.model rail dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends

* the model's /5 ignores rst
.subckt stave_div5 clk rst q vddd vss
aclock [clk] [clock_digital] threshold
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
adivide clock_digital q_digital divide
.model divide d_fdiv(div_factor=5 high_cycles=2 i_count=0 rise_delay=40p fall_delay=40p)
aoutputs [q_digital] [q] rail
.model rail dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
rload rst vss 1meg
.ends
