.subckt stave_dco_buffer inp inn out vddd vss
* ac coupling
XC1 inp gp cap_cmim w=6u l=6u ; 54 fF against about 6 fF of gate
XC2 inn gn cap_cmim w=6u l=6u ; same load on outn
* self-biased first stage
XM1 ap gp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; small gate load on the tank
XM2 ap gp vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice the nmos for a mid-rail trip point
XR1 ap gp vss rppd w=0.5u l=38u ; 20 kohm feedback sets the input at the trip point
XM3 an gn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; dummy stage, balances the load on outn
XM4 an gn vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ; dummy stage
XR2 an gn vss rppd w=0.5u l=38u ; dummy feedback
* output stages
XM5 bp ap vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; restores rail-to-rail edges
XM6 bp ap vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2
XM7 out bp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; drives the /2 input and wire, about 20 fF
XM8 out bp vddd vddd sg13_lv_pmos w=8u l=0.13u ng=4
.ends stave_dco_buffer
