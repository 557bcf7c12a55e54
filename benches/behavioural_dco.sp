* The oscillator's frequency is linear in the fine and coarse codes: 1.19967 GHz at coarse 64 and fine 64,
* 57.6 kHz a fine code and 2.2 MHz a coarse code, the DCO bench's figures at tt. Another corner needs its own fit.
* Included ahead of the circuits, this definition replaces the transistor assembly of the same name.
* Its digital clock is global, so that the behavioural dividers count it without an adc_bridge, which
* would move every edge by up to a time step.
.global dco_clock

.subckt stave_dco vdda vddd vss en c0 c1 c2 c3 c4 c5 c6
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14
+ u0 u1 u2 u3 u4 u5 u6 outp outn out

* frequency in GHz from the fine and coarse codes; a segment line is eight fine codes
btuning tuning vss v = 1.19967 + 57.6e-6*((8*(v(s0)+v(s1)+v(s2)+v(s3)+v(s4)+v(s5)+v(s6)+v(s7)+v(s8)+v(s9)+v(s10)+v(s11)+v(s12)+v(s13)+v(s14))
+ + v(u0)+v(u1)+v(u2)+v(u3)+v(u4)+v(u5)+v(u6))/{vdd} - 64) - 2.2e-3*((v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5)+64*v(c6))/{vdd} - 64)
aoscillator tuning dco_clock oscillator
.model oscillator d_osc(cntl_array=[0 2] freq_array=[0 2e9]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
abuffer [dco_clock] [out] rail
.model rail dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)

* tank nodes held at vdda
rtankp outp vdda 1k
rtankn outn vdda 1k
.ends
