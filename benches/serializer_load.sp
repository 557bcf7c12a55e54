* clock pin of one sg13g2_dfrbp_1, sizes from the kit's sg13g2_stdcell.spice
* XN2/XP2 and XN3/XP3 make clkneg and clkpos; the transmission-gate devices that they drive are
* kept as gate loads, merged by node and type into one device of their summed width, with source
* and drain on the quiet rail of their own type
.subckt stave_serializer_load clk vddd vss
* clock inverters, XN2 XP2 and XN3 XP3
XN2 clkneg clk vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; kit XN2
XP2 clkneg clk vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; kit XP2
XN3 clkpos clkneg vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; kit XN3
XP3 clkpos clkneg vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; kit XP3
* gates on clkneg
XNNEG vss clkneg vss vss sg13_lv_nmos w=0.84u l=0.13u ng=2 ; kit XN10 and XN4, 0.42u each
XPNEG vddd clkneg vddd vddd sg13_lv_pmos w=1.42u l=0.13u ng=2 ; kit XP6 0.42u and XP9 1u
* gates on clkpos
XNPOS vss clkpos vss vss sg13_lv_nmos w=1.16u l=0.13u ng=2 ; kit XN5 0.42u and XN9 0.74u
XPPOS vddd clkpos vddd vddd sg13_lv_pmos w=0.84u l=0.13u ng=2 ; kit XP11 and XP4, 0.42u each
.ends
