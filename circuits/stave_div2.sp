.subckt stave_div2 clk q q_b vddd vss
* input latch, open while clk is low
XM1 up d vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ; series pair, twice the nmos for equal pull
XM2 x clk up vddd sg13_lv_pmos w=1u l=0.13u ng=1 ; clocked, same as its series partner
XM3 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; single pull-down
* precharged stage, evaluates on the rising edge
XM4 y clk vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; precharge, has the whole low phase
XM5 y x foot vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ; evaluate stack, sets the clk to q delay
XM6 foot clk vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ; evaluate stack foot
* output latch, closed while clk is low
XM7 d y vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ; rising output comes a stage later, so strong
XM8 d clk mid vss sg13_lv_nmos w=0.85u l=0.13u ng=1 ; falling output, trimmed for 50 percent at the load
XM9 mid y vss vss sg13_lv_nmos w=0.85u l=0.13u ng=1 ; falling output, trimmed with its partner
* the latch output is its own complement one period later, so it feeds back as data
* output drivers
XM10 q d vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the clk600 output buffer
XM11 q d vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; drives the clk600 output buffer
XM12 q_b q vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; complement, clocks the /3 so its load stays off q
XM13 q_b q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; complement, clocks the /3
.ends
