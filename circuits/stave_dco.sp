.subckt stave_dco vdda vddd vss en c0 c1 c2 c3 c4 c5 c6
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14
+ u0 u1 u2 u3 u4 u5 u6 outp outn out
* bias and core
Xbias vdda vss en vbn stave_bias
Xcore outp outn vbn vdda vss stave_dco_core
* the complementary pair sets the common mode, so the centre tap is left open
Xcoil outp outn tap stave_coil
* banks
Xcoarse outp outn c0 c1 c2 c3 c4 c5 c6 vdda vss stave_coarse_bank
Xfine outp outn s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14
+ u0 u1 u2 u3 u4 u5 u6 vdda vss stave_fine_bank
* buffer
Xbuffer outp outn out vddd vss stave_dco_buffer
* supply decoupling
XC1 vdda vss cap_cmim w=365u l=365u ; 200 pF, holds vdda against the core's 2.4 GHz tail current through the package
XC2 vddd vss cap_cmim w=183u l=183u ; 50 pF for the buffer's switching current
.ends stave_dco
