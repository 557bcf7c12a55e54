.subckt stave_fine_bank outp outn s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14
+ u0 u1 u2 u3 u4 u5 u6 vdda vss
* control high depletes both varactors of a pair, which raises the frequency
* the plain device model serves: the rf model stopped the loop deck with time steps too small when a line switched
* segments, eight units each
* a segment is eight units as one instance with m=8, so every segment boundary steps by exactly one LSB in simulation
XSP0 s0 outp s0 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8 ; eight units in one line, so 15 segments and 7 units make 127 LSB with 44 devices
XSN0 s0 outn s0 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8 ; matched to the outp side
XSP1 s1 outp s1 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSN1 s1 outn s1 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSP2 s2 outp s2 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSN2 s2 outn s2 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSP3 s3 outp s3 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSN3 s3 outn s3 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSP4 s4 outp s4 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSN4 s4 outn s4 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSP5 s5 outp s5 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSN5 s5 outn s5 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSP6 s6 outp s6 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSN6 s6 outn s6 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSP7 s7 outp s7 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSN7 s7 outn s7 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSP8 s8 outp s8 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSN8 s8 outn s8 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSP9 s9 outp s9 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSN9 s9 outn s9 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSP10 s10 outp s10 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSN10 s10 outn s10 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSP11 s11 outp s11 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSN11 s11 outn s11 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSP12 s12 outp s12 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSN12 s12 outn s12 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSP13 s13 outp s13 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSN13 s13 outn s13 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSP14 s14 outp s14 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
XSN14 s14 outn s14 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 m=8
* single units
XUP0 u0 outp u0 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 ; 68 kHz step at tt with the plain model, 0.15 um2 of gate
XUN0 u0 outn u0 vss sg13_lv_nmos w=0.55u l=0.27u ng=1 ; matched to the outp side
XUP1 u1 outp u1 vss sg13_lv_nmos w=0.55u l=0.27u ng=1
XUN1 u1 outn u1 vss sg13_lv_nmos w=0.55u l=0.27u ng=1
XUP2 u2 outp u2 vss sg13_lv_nmos w=0.55u l=0.27u ng=1
XUN2 u2 outn u2 vss sg13_lv_nmos w=0.55u l=0.27u ng=1
XUP3 u3 outp u3 vss sg13_lv_nmos w=0.55u l=0.27u ng=1
XUN3 u3 outn u3 vss sg13_lv_nmos w=0.55u l=0.27u ng=1
XUP4 u4 outp u4 vss sg13_lv_nmos w=0.55u l=0.27u ng=1
XUN4 u4 outn u4 vss sg13_lv_nmos w=0.55u l=0.27u ng=1
XUP5 u5 outp u5 vss sg13_lv_nmos w=0.55u l=0.27u ng=1
XUN5 u5 outn u5 vss sg13_lv_nmos w=0.55u l=0.27u ng=1
XUP6 u6 outp u6 vss sg13_lv_nmos w=0.55u l=0.27u ng=1
XUN6 u6 outn u6 vss sg13_lv_nmos w=0.55u l=0.27u ng=1
.ends stave_fine_bank
