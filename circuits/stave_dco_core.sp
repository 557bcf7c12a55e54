.subckt stave_dco_core outp outn vbn vdda vss
* cross-coupled pairs
* the pmos pair doubles the negative conductance at the same current, and holds the tank's common mode at 0.7 to 0.85 V
XM1 outp outn tail vss sg13_lv_nmos w=960u l=0.13u ng=480 ; moderate inversion at 1.4 mA, so gm/I is 19.8 per volt at the slow corner
XM2 outn outp tail vss sg13_lv_nmos w=960u l=0.13u ng=480 ; matched to XM1
XM4 outp outn vdda vdda sg13_lv_pmos w=1440u l=0.13u ng=720 ; 1.5 times the nmos for a similar gm (18.1 per volt at slow), and its lower source-gate drop leaves the tail 0.25 V at slow
XM5 outn outp vdda vdda sg13_lv_pmos w=1440u l=0.13u ng=720 ; matched to XM4
* tail
XM3 tail vbn vss vss sg13_lv_nmos w=448u l=0.5u ng=224 ; 18.7 times the bias diode, 2.8 mA; more current would swing past 0.45 V in the top bands
.ends stave_dco_core
