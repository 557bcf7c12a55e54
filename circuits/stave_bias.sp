.subckt stave_bias vdda vss en vbn
* threshold-referenced current
* the reference is XM1's gate-source voltage across XR1, which rises with the threshold at ss and at cold,
* where the core needs more gate drive for its current; a constant-gm current fell there instead
XM1 drive threshold vss vss sg13_lv_nmos w=6u l=0.5u ng=3 ; at this density its gate-source voltage falls with temperature as fast as the tail's, so the tail current stays within 10% from -40 to 105 C at ss
XM2 pgate drive threshold vss sg13_lv_nmos w=32u l=0.5u ng=16 ; wide, so drive stays 0.15 V under vdda at ss, -40 C and 1.14 V
XR1 threshold vss vss rppd w=1u l=34u ; 8.9 kohm, 47 uA at tt
XM3 pgate pgate vdda vdda sg13_lv_pmos w=64u l=0.5u ng=32 ; low density, so pgate sits near the core's common mode and serves as the cascode's gate
XM4 drive pgate vdda vdda sg13_lv_pmos w=64u l=0.5u ng=32 ; matched to XM3
* start-up
XR2 en kick vss rppd w=0.5u l=192u ; 100 kohm pull-up from en
XM5 kick threshold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; releases the kick once threshold is up
XM6 pgate kick threshold vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; injects current while threshold is low
* enable
XM7 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; en inverter
XM8 enb en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ; en inverter
XM9 pgate en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ; turns the pmos mirror off when disabled
XM10 raw enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds raw at vss when disabled
* tail reference
* XM14 copies the tail at 1/28 of its width, and the cascode holds its drain at the tail's own drain voltage,
* so at ss, cold and 1.14 V, where the tail has under 0.1 V and leaves saturation, raw rises until the tail
* carries its current
XM12 raw pgate vdda vdda sg13_lv_pmos w=128u l=0.5u ng=64 ; twice XM3, 94 uA at tt
XM13 raw pgate replica vss sg13_lv_nmos w=100u l=0.13u ng=50 ; copies the pair's nmos at a similar density, so replica follows the tail's drain within 30 mV
XM14 replica raw vss vss sg13_lv_nmos w=16u l=0.5u ng=8 ; the tail is 28 times as wide, 2.8 mA at tt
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
XR4 release vss vss rhigh w=0.5u l=1014u ; 3 Mohm, a 12 to 25 us decay, so XM11 conducts for 1 to 6 us, and still for 1 us at ss and -40 C, where raw sits at 0.52 V and XM11 has under 60 mV of overdrive
XM11 raw release vbn vss sg13_lv_nmos w=24u l=0.13u ng=12 ; about 300 ohm, so 48 pF follows raw with a 15 ns time constant, and once off it sees no drain-source voltage and leaks nothing into the filter
.ends stave_bias
