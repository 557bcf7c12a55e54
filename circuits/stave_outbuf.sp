.subckt stave_outbuf in out vddd vss
* four inverters tapered by three, all at one p to n ratio
* an even count lets the rise and fall differences of one stage cancel those of the next
XM1 n1 in vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; light load on the divider output
XM2 n1 in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; p twice n in every stage
XM3 n2 n1 vddd vddd sg13_lv_pmos w=1.8u l=0.13u ng=1 ; three times the first
XM4 n2 n1 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ; three times the first
XM5 n3 n2 vddd vddd sg13_lv_pmos w=5.4u l=0.13u ng=3 ; nine times the first
XM6 n3 n2 vss vss sg13_lv_nmos w=2.7u l=0.13u ng=2 ; nine times the first
XM7 out n3 vddd vddd sg13_lv_pmos w=16.2u l=0.13u ng=8 ; drives about 110 fF of wire and clock pins
XM8 out n3 vss vss sg13_lv_nmos w=8.1u l=0.13u ng=4 ; drives about 110 fF of wire and clock pins
.ends
