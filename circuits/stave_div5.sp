.subckt stave_div5 clk rst q vddd vss
* first flop, loads the complement of the second
XM1 up0 b vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair, 200 MHz needs little
XM2 x0 clk up0 vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; clocked, open in the low phase
XM3 x0 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; single pull-down
XM4 y0 clk vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; precharge
XM5 y0 x0 foot0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; evaluate stack
XM6 foot0 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; evaluate stack foot
XM7 a y0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; output latch pull-up
XM8 a clk mid0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; output latch pull-down, two in series
XM9 mid0 y0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; output latch pull-down, two in series
* second flop, nor of the third, q and rst in the input latch
XM10 up1 c vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ; four in series, wider
XM11 up2 q up1 vddd sg13_lv_pmos w=1u l=0.13u ng=1 ; four in series, wider
XM12 up3 rst up2 vddd sg13_lv_pmos w=1u l=0.13u ng=1 ; four in series, wider
XM13 x1 clk up3 vddd sg13_lv_pmos w=1u l=0.13u ng=1 ; four in series, wider
XM14 x1 c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; parallel pull-down
XM15 x1 q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; parallel pull-down
XM16 x1 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; reset forces the second flop low
XM17 y1 clk vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; precharge
XM18 y1 x1 foot1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; evaluate stack
XM19 foot1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; evaluate stack foot
XM20 b y1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; output latch pull-up
XM21 b clk mid1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; output latch pull-down, two in series
XM22 mid1 y1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; output latch pull-down, two in series
* third flop, loads the complement of the first
XM23 up4 a vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair
XM24 x2 clk up4 vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; clocked, open in the low phase
XM25 x2 a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; single pull-down
XM26 y2 clk vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; precharge
XM27 y2 x2 foot2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; evaluate stack
XM28 foot2 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; evaluate stack foot
XM29 c y2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; output latch pull-up
XM30 c clk mid2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; output latch pull-down, two in series
XM31 mid2 y2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; output latch pull-down, two in series
* output driver, high in two states of five
* this inverter also closes the loop: flops that only invert would have a stuck pair of states
XM32 q a vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; drives the detector input, about 5 fF
XM33 q a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; drives the detector input, about 5 fF
.ends
