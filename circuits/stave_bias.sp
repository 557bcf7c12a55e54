.subckt stave_bias vdda vss en vbn
* constant-gm cell
XM1 raw raw vss vss sg13_lv_nmos w=24u l=0.5u ng=12 ; wide reference diode, so the tail's saturation voltage is 0.2 V and it stays saturated under the complementary pair at slow
XM2 pgate raw source vss sg13_lv_nmos w=96u l=0.5u ng=48 ; four times XM1
XR1 source vss vss rppd w=2u l=4u ; sets gm, so 160 uA at tt
XM3 pgate pgate vdda vdda sg13_lv_pmos w=24u l=0.5u ng=8 ; pmos mirror diode
XM4 raw pgate vdda vdda sg13_lv_pmos w=24u l=0.5u ng=8 ; matched to XM3
* start-up
XR2 en kick vss rppd w=0.5u l=192u ; 100 kohm pull-up from en
XM5 kick raw vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; releases the kick once raw is up
XM6 pgate kick raw vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; injects current while raw is low
* enable
XM7 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; en inverter
XM8 enb en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ; en inverter
XM9 pgate en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ; turns the pmos mirror off when disabled
XM10 raw enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds raw at vss when disabled
* noise filter
* the complementary core moves about -1 MHz per mV of tail gate voltage, so the cell's flicker is
* filtered far below the loop's 500 kHz before it reaches the tail
XR3 raw vbn vss rhigh w=0.5u l=169u ; 500 kohm for a 6.6 kHz corner with XC1, low enough that the tail's gate leakage (0.5 nA at fast) drops under 0.3 mV across it
XC1 vbn vss cap_cmim w=179u l=179u ; 48 pF in 0.032 mm2, because above the corner the resistor's own noise falls as 1/C^2 but only as 1/R
* filter bypass
* en's rising edge kicks release up and XM11 shorts the filter while the kick decays, so the tail
* settles within a microsecond instead of the filter's 24 us time constant
* en must rise after vdda is up, with an edge well under a microsecond, or the filter settles alone in about 200 us
XC2 en release cap_cmim w=63.2u l=63.2u ; 6 pF, so nearly all of en's step reaches release against XM11's gate
XR4 release vss vss rhigh w=0.5u l=338u ; 1 Mohm, a 5 to 7.5 us decay, so XM11 conducts for about 2 us
XM11 raw release vbn vss sg13_lv_nmos w=24u l=0.13u ng=12 ; about 300 ohm, so 48 pF follows raw with a 15 ns time constant, and once off it sees no drain-source voltage and leaks nothing into the filter
.ends stave_bias
