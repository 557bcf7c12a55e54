.subckt stave_bias vdda vss en vbn
* constant-gm cell
XM1 vbn vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=12 ; wide reference diode, so the tail's saturation voltage is 0.2 V and it stays saturated under the complementary pair at slow
XM2 pgate vbn source vss sg13_lv_nmos w=96u l=0.5u ng=48 ; four times XM1
XR1 source vss vss rppd w=2u l=4u ; sets gm, so 160 uA at tt
XM3 pgate pgate vdda vdda sg13_lv_pmos w=24u l=0.5u ng=8 ; pmos mirror diode
XM4 vbn pgate vdda vdda sg13_lv_pmos w=24u l=0.5u ng=8 ; matched to XM3
* start-up
XR2 en kick vss rppd w=0.5u l=192u ; 100 kohm pull-up from en
XM5 kick vbn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; releases the kick once vbn is up
XM6 pgate kick vbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; injects current while vbn is low
* enable
XM7 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; en inverter
XM8 enb en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ; en inverter
XM9 pgate en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ; turns the pmos mirror off when disabled
XM10 vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds vbn at vss when disabled
.ends stave_bias
