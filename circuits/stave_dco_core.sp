.subckt stave_dco_core outp outn vbn vdda vss
* cross-coupled pair
XM1 outp outn tail vss sg13_lv_nmos w=480u l=0.13u ng=240 ; near weak inversion at 1.4 mA for the most gm the tail current allows
XM2 outn outp tail vss sg13_lv_nmos w=480u l=0.13u ng=240 ; matched to XM1
* tail
XM3 tail vbn vss vss sg13_lv_nmos w=104u l=0.5u ng=52 ; 17.3 times the 150 uA reference, 2.8 mA with the higher drain voltage; l 0.5u for output resistance
.ends stave_dco_core
