.subckt stave_div3 clk q vddd vss
* first flop, loads the complement of the second
XM1 up0 b vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; series pair, twice the nmos
XM2 x0 clk up0 vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; clocked, open in the low phase
XM3 x0 b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; single pull-down
XM4 y0 clk vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; precharge, has the whole low phase
XM5 y0 x0 foot0 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; evaluate stack
XM6 foot0 clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; evaluate stack foot
XM7 a y0 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; output latch pull-up
XM8 a clk mid0 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; output latch pull-down, two in series
XM9 mid0 y0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; output latch pull-down, two in series
* second flop, nor of its own output and q in the input latch
XM10 up1 b vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; three in series, wider
XM11 up2 q up1 vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; three in series, wider
XM12 x1 clk up2 vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; three in series, wider
XM13 x1 b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; parallel pull-down
XM14 x1 q vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; parallel pull-down
XM15 y1 clk vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; precharge, has the whole low phase
XM16 y1 x1 foot1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; evaluate stack
XM17 foot1 clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; evaluate stack foot
XM18 b y1 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; output latch pull-up
XM19 b clk mid1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; output latch pull-down, two in series
XM20 mid1 y1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; output latch pull-down, two in series
* output driver, high in one state of three
* this inverter also closes the loop: flops that only invert would have a stuck pair of states
XM21 q a vddd vddd sg13_lv_pmos w=2u l=0.13u ng=2 ; drives the /5 clock and the output buffer
XM22 q a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the /5 clock and the output buffer
.ends
