* clock pin of one sg13g2_dfrbp_1, sizes copied from the kit's sg13g2_stdcell.spice
* (XN2/XP2 and XN3/XP3 make clkneg and clkpos; the transmission-gate devices they drive
* are kept as gate loads with source and drain on the quiet rail of their own type)
.subckt stave_serializer_load clk vddd vss
* clock inverters, XN2 XP2 and XN3 XP3
XN2 clkneg clk vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; kit XN2
XP2 clkneg clk vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; kit XP2
XN3 clkpos clkneg vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; kit XN3
XP3 clkpos clkneg vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; kit XP3
* gates on clkneg, XN10 XN4 XP6 XP9
XN10 vss clkneg vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; kit XN10
XN4 vss clkneg vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; kit XN4
XP6 vddd clkneg vddd vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 ; kit XP6
XP9 vddd clkneg vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ; kit XP9
* gates on clkpos, XN5 XN9 XP11 XP4
XN5 vss clkpos vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; kit XN5
XN9 vss clkpos vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; kit XN9
XP11 vddd clkpos vddd vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 ; kit XP11
XP4 vddd clkpos vddd vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 ; kit XP4
.ends
