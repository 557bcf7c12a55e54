STAVE oscillator noise sources at the bias points of its cycle
* run.spice, written by benches/noise.py, holds the model header, the cells, the band's code lines and
* the control block, which pins the tank at each bias point and runs .noise there
* keep Sparse 1.3 (ngspice's default here): KLU breaks .noise

.include run.spice

* ideal supplies, because the coil is a short at DC and a pinned tank would pull its DC current through a package
vanalog vdda 0 {vdd}
vdigital vddd 0 {vdd}

* oscillator, enabled from vdda
xdco vdda vddd 0 vdda c0 c1 c2 c3 c4 c5 c6
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14
+ u0 u1 u2 u3 u4 u5 u6 outp outn dco_out stave_dco

* the /2's clock input in place of the /2, whose dynamic nodes have no DC operating point
cdivider dco_out 0 10f

* tank pinned at the bias point; each source's current is the noise injected into its side
vpinp outp 0 0
vpinn outn 0 0
hsensep sensep 0 vpinp 1
hsensen sensen 0 vpinn 1
esump sense_sum sense_mid sensep 0 1
esumn sense_mid 0 sensen 0 1

* .noise needs an input source
vinput input 0 dc 0 ac 1
rinput input 0 1k

.end
