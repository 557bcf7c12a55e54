.subckt stave_bias vdda vss en vbn
* threshold-referenced current
* the reference is XM1's gate-source voltage across XR1, which rises with the threshold at ss and at cold,
* where the core needs more gate drive for its current; a constant-gm current fell there instead
XM1 drive threshold vss vss sg13_lv_nmos w=6u l=0.5u ng=3 ; at this density the cell's current stays within 9% of its tt value at ss from -40 to 105 C
XM2 pgate drive threshold vss sg13_lv_nmos w=32u l=0.5u ng=16 ; wide, so drive stays 0.17 V under vdda at ss, -40 C and 1.14 V
XR1 threshold vss vss rppd w=1u l=34u ; 8.9 kohm, 48 uA at tt
XM3 pgate pgate vdda vdda sg13_lv_pmos w=64u l=0.5u ng=32 ; low density, so XM4 stays saturated with 0.17 V across it at ss, -40 C and 1.14 V
XM4 drive pgate vdda vdda sg13_lv_pmos w=64u l=0.5u ng=32 ; matched to XM3
* start-up
XR2 en kick vss rppd w=0.5u l=192u ; 100 kohm pull-up from en
XM5 kick threshold vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; releases the kick once threshold is up; at 0.5 um its own threshold lies well under the cell's 0.40 to 0.49 V, so kick falls under 50 mV and XM6 is off at every corner
XM6 pgate kick threshold vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; injects current while threshold is low
* enable
XM7 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; en inverter
XM8 enb en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ; en inverter
XM9 pgate en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ; turns the pmos mirror off when disabled
XM10 raw enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds raw at vss when disabled
* tail reference
XM12 raw pgate vdda vdda sg13_lv_pmos w=148u l=0.5u ng=74 ; 2.3 times XM3, 115 uA at tt
* At the tail's own length the diode let the tail's saturated current fall 9% from -40 to 105 C at ss, so
* the start-up gain at slow and the swing at slow_cold could not both be met. At twice the tail's length its
* gate voltage gains on the tail's as the temperature rises, and that current rises 11% instead.
XM13 raw raw vss vss sg13_lv_nmos w=24u l=1u ng=12 ; 2 um fingers as in the tail, which is 37 times its width over length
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
XR4 release vss vss rhigh w=0.5u l=1014u ; 3 Mohm, a 12 to 25 us decay, so XM11 conducts for 2 to 6 us, and still for 2 us at ss and -40 C, where raw sits at 0.48 V and XM11 has little overdrive
XM11 raw release vbn vss sg13_lv_nmos w=24u l=0.13u ng=12 ; about 300 ohm, so 48 pF follows raw with a 15 ns time constant, and once off it sees no drain-source voltage and leaks nothing into the filter
.ends stave_bias
