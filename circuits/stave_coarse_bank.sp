.subckt stave_coarse_bank outp outn c0 c1 c2 c3 c4 c5 c6 vdda vss
* fixed tank capacitance
XC0 outp outn cap_cmim w=19.95u l=19.95u ; sets 1.2 GHz at code 64 and fine 64 at tt, beside the pairs' own capacitance
* binary bits
* each capacitor is a little over its binary share to make up for the fixed load of its bias resistors
* bit 0
XC1 outp p0 cap_cmim w=6.49u l=6.49u ; 64 fF a side, 28.6 fF differential step
XC2 outn n0 cap_cmim w=6.49u l=6.49u
XM1 p0 c0 n0 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; switch width doubles with the bit, so the off-state load scales too
XR1 p0 vdda vss rppd w=0.5u l=96u ; 50 kohm up and 50 kohm down hold an off bit's plates at half the supply, so a 0.45 V swing neither opens the switch nor forward-biases a junction
XR1b p0 vss vss rppd w=0.5u l=96u ; a bias drawn from the tank's centre tap would move its common mode, and so its frequency, with the code
XR2 n0 vdda vss rppd w=0.5u l=96u
XR2b n0 vss vss rppd w=0.5u l=96u
XM8 p0 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; ties the plates down while the bit is on, so the switch sees its full gate drive and a power-up swing cannot hold it off
XM9 n0 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bit 1
XC3 outp p1 cap_cmim w=6.39u l=12.78u
XC4 outn n1 cap_cmim w=6.39u l=12.78u
XM2 p1 c1 n1 vss sg13_lv_nmos w=8u l=0.13u ng=4
XR3 p1 vdda vss rppd w=0.5u l=96u
XR3b p1 vss vss rppd w=0.5u l=96u
XR4 n1 vdda vss rppd w=0.5u l=96u
XR4b n1 vss vss rppd w=0.5u l=96u
XM10 p1 c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM11 n1 c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bit 2
XC5 outp p2 cap_cmim w=12.69u l=12.69u
XC6 outn n2 cap_cmim w=12.69u l=12.69u
XM3 p2 c2 n2 vss sg13_lv_nmos w=16u l=0.13u ng=8
XR5 p2 vdda vss rppd w=0.5u l=96u
XR5b p2 vss vss rppd w=0.5u l=96u
XR6 n2 vdda vss rppd w=0.5u l=96u
XR6b n2 vss vss rppd w=0.5u l=96u
XM12 p2 c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM13 n2 c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bit 3
XC7 outp p3 cap_cmim w=12.65u l=25.3u
XC8 outn n3 cap_cmim w=12.65u l=25.3u
XM4 p3 c3 n3 vss sg13_lv_nmos w=32u l=0.13u ng=16
XR7 p3 vdda vss rppd w=0.5u l=96u
XR7b p3 vss vss rppd w=0.5u l=96u
XR8 n3 vdda vss rppd w=0.5u l=96u
XR8b n3 vss vss rppd w=0.5u l=96u
XM14 p3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM15 n3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bit 4
XC9 outp p4 cap_cmim w=25.26u l=25.26u
XC10 outn n4 cap_cmim w=25.26u l=25.26u
XM5 p4 c4 n4 vss sg13_lv_nmos w=64u l=0.13u ng=32
XR9 p4 vdda vss rppd w=0.5u l=96u
XR9b p4 vss vss rppd w=0.5u l=96u
XR10 n4 vdda vss rppd w=0.5u l=96u
XR10b n4 vss vss rppd w=0.5u l=96u
XM16 p4 c4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM17 n4 c4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* bit 5
XC11 outp p5 cap_cmim w=25.25u l=50.49u
XC12 outn n5 cap_cmim w=25.25u l=50.49u
XM6 p5 c5 n5 vss sg13_lv_nmos w=128u l=0.13u ng=64
XR11 p5 vdda vss rppd w=0.5u l=96u
XR11b p5 vss vss rppd w=0.5u l=96u
XR12 n5 vdda vss rppd w=0.5u l=96u
XR12b n5 vss vss rppd w=0.5u l=96u
XM18 p5 c5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM19 n5 c5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* bit 6
XC13 outp p6 cap_cmim w=50.49u l=50.49u
XC14 outn n6 cap_cmim w=50.49u l=50.49u
XM7 p6 c6 n6 vss sg13_lv_nmos w=256u l=0.13u ng=128
XR13 p6 vdda vss rppd w=0.5u l=96u
XR13b p6 vss vss rppd w=0.5u l=96u
XR14 n6 vdda vss rppd w=0.5u l=96u
XR14b n6 vss vss rppd w=0.5u l=96u
XM20 p6 c6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM21 n6 c6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends stave_coarse_bank
