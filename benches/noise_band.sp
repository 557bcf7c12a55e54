STAVE oscillator tank resonance at a few coarse codes, for the band nearest 1.2 GHz
* run.spice, written by benches/noise.py, holds the model header, the cells, the code lines and the
* control block, which sets each coarse code and sweeps the tank's impedance

.include run.spice

vanalog vdda 0 {vdd}
vdigital vddd 0 {vdd}

xdco vdda vddd 0 vdda c0 c1 c2 c3 c4 c5 c6
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14
+ u0 u1 u2 u3 u4 u5 u6 outp outn dco_out stave_dco
cdivider dco_out 0 10f

* differential test current; the tank's impedance peaks at its resonance whatever the pair's negative conductance
itest outn outp dc 0 ac 1

.end
