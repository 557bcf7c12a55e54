* Included ahead of the circuits, these definitions replace the transistor dividers of the same names.
* They count the behavioural oscillator's global digital clock, so they serve only with it; their
* analog clock inputs are left as loads of the stage before.
.global clock_600 clock_200

.subckt stave_div2 clk q q_b vddd vss
adivide dco_clock clock_600 divide
.model divide d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=40p fall_delay=40p)
ainvert clock_600 clock_600_b invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)
aoutputs [clock_600 clock_600_b] [q q_b] rail
.model rail dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends

.subckt stave_div3 clk q vddd vss
adivide clock_600 clock_200 divide
.model divide d_fdiv(div_factor=3 high_cycles=1 i_count=0 rise_delay=40p fall_delay=40p)
aoutputs [clock_200] [q] rail
.model rail dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends

* the model's /5 ignores rst
.subckt stave_div5 clk rst q vddd vss
adivide clock_200 clock_40 divide
.model divide d_fdiv(div_factor=5 high_cycles=2 i_count=0 rise_delay=40p fall_delay=40p)
aoutputs [clock_40] [q] rail
.model rail dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends
