d_cosim smoke test of stave_ctrl with Icarus
* needs stave_ctrl.vvp (build/cosim) in the run folder; the control block writes writes.hex, which
* presets BAND 70, FINE 64.5 and NORM 1.0 and enters TRACK at rising edge 8;
* counts: 8 at edges 9-13, 0 at edges 14-18, then 3 and 4 alternating

.param vdd=1.2
vdd vdd 0 {vdd}

* inverted reference, 40 MHz, 50 ps edges behind 50 ohm
vclk clock_source 0 pulse(0 {vdd} 9.975n 50p 50p 12.45n 25.0n)
rclk clock_source clk 50
cclk clk 0 10f

* TDC code q0..q7, changed at the falling edges
vq0 q0_source 0 pwl(0 {vdd} 322.475n {vdd} 322.525n 0 447.475n 0 447.525n {vdd})
rq0 q0_source q0 50
vq1 q1_source 0 pwl(0 {vdd} 322.475n {vdd} 322.525n 0 447.475n 0 447.525n {vdd})
rq1 q1_source q1 50
vq2 q2_source 0 pwl(0 {vdd} 322.475n {vdd} 322.525n 0 447.475n 0 447.525n {vdd})
rq2 q2_source q2 50
vq3 q3_source 0 pwl(0 {vdd} 322.475n {vdd} 322.525n 0 472.475n 0 472.525n {vdd} 497.475n {vdd} 497.525n 0 522.475n 0 522.525n {vdd} 547.475n {vdd} 547.525n 0 572.475n 0 572.525n {vdd})
rq3 q3_source q3 50
vq4 q4_source 0 pwl(0 0 197.475n 0 197.525n {vdd} 322.475n {vdd} 322.525n 0)
rq4 q4_source q4 50
vq5 q5_source 0 pwl(0 0 197.475n 0 197.525n {vdd} 322.475n {vdd} 322.525n 0)
rq5 q5_source q5 50
vq6 q6_source 0 pwl(0 0 197.475n 0 197.525n {vdd} 322.475n {vdd} 322.525n 0)
rq6 q6_source q6 50
vq7 q7_source 0 pwl(0 0 197.475n 0 197.525n {vdd} 322.475n {vdd} 322.525n 0)
rq7 q7_source q7 50

* analog to digital
aclk [clk q7 q6 q5 q4 q3 q2 q1 q0] [dclk dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* logic
.model stave_logic d_cosim simulation="ivlng" sim_args=["stave_ctrl.vvp"] delay=10p
alogic [dclk dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [df127 df126 df125 df124 df123 df122 df121 df120 df119 df118 df117 df116 df115 df114 df113 df112
+ df111 df110 df109 df108 df107 df106 df105 df104 df103 df102 df101 df100 df99 df98 df97 df96
+ df95 df94 df93 df92 df91 df90 df89 df88 df87 df86 df85 df84 df83 df82 df81 df80
+ df79 df78 df77 df76 df75 df74 df73 df72 df71 df70 df69 df68 df67 df66 df65 df64
+ df63 df62 df61 df60 df59 df58 df57 df56 df55 df54 df53 df52 df51 df50 df49 df48
+ df47 df46 df45 df44 df43 df42 df41 df40 df39 df38 df37 df36 df35 df34 df33 df32
+ df31 df30 df29 df28 df27 df26 df25 df24 df23 df22 df21 df20 df19 df18 df17 df16
+ df15 df14 df13 df12 df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0
+ dc6 dc5 dc4 dc3 dc2 dc1 dc0 dfb_rst dlock dw6 dw5 dw4 dw3 dw2 dw1 dw0 ds2 ds1 ds0] stave_logic

* digital to analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0.6 input_load=1f t_rise=50p t_fall=50p
* the bridges and d_cosim default to 1 ns edges and delays; 10 ps delay is set on d_cosim
afine0 [df0 df1 df2 df3 df4 df5 df6 df7 df8 df9 df10 df11 df12 df13 df14 df15] [f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15] to_analog
afine1 [df16 df17 df18 df19 df20 df21 df22 df23 df24 df25 df26 df27 df28 df29 df30 df31] [f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31] to_analog
afine2 [df32 df33 df34 df35 df36 df37 df38 df39 df40 df41 df42 df43 df44 df45 df46 df47] [f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47] to_analog
afine3 [df48 df49 df50 df51 df52 df53 df54 df55 df56 df57 df58 df59 df60 df61 df62 df63] [f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63] to_analog
afine4 [df64 df65 df66 df67 df68 df69 df70 df71 df72 df73 df74 df75 df76 df77 df78 df79] [f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78 f79] to_analog
afine5 [df80 df81 df82 df83 df84 df85 df86 df87 df88 df89 df90 df91 df92 df93 df94 df95] [f80 f81 f82 f83 f84 f85 f86 f87 f88 f89 f90 f91 f92 f93 f94 f95] to_analog
afine6 [df96 df97 df98 df99 df100 df101 df102 df103 df104 df105 df106 df107 df108 df109 df110 df111] [f96 f97 f98 f99 f100 f101 f102 f103 f104 f105 f106 f107 f108 f109 f110 f111] to_analog
afine7 [df112 df113 df114 df115 df116 df117 df118 df119 df120 df121 df122 df123 df124 df125 df126 df127] [f112 f113 f114 f115 f116 f117 f118 f119 f120 f121 f122 f123 f124 f125 f126 f127] to_analog
astatus [dc6 dc5 dc4 dc3 dc2 dc1 dc0 dfb_rst dlock] [c6 c5 c4 c3 c2 c1 c0 fb_rst lock] to_analog

* unit sum: each fine output gives 1 mA into vfine, each coarse bit its binary weight into vcoarse
rf0 f0 fine_sum 1.2k
rf1 f1 fine_sum 1.2k
rf2 f2 fine_sum 1.2k
rf3 f3 fine_sum 1.2k
rf4 f4 fine_sum 1.2k
rf5 f5 fine_sum 1.2k
rf6 f6 fine_sum 1.2k
rf7 f7 fine_sum 1.2k
rf8 f8 fine_sum 1.2k
rf9 f9 fine_sum 1.2k
rf10 f10 fine_sum 1.2k
rf11 f11 fine_sum 1.2k
rf12 f12 fine_sum 1.2k
rf13 f13 fine_sum 1.2k
rf14 f14 fine_sum 1.2k
rf15 f15 fine_sum 1.2k
rf16 f16 fine_sum 1.2k
rf17 f17 fine_sum 1.2k
rf18 f18 fine_sum 1.2k
rf19 f19 fine_sum 1.2k
rf20 f20 fine_sum 1.2k
rf21 f21 fine_sum 1.2k
rf22 f22 fine_sum 1.2k
rf23 f23 fine_sum 1.2k
rf24 f24 fine_sum 1.2k
rf25 f25 fine_sum 1.2k
rf26 f26 fine_sum 1.2k
rf27 f27 fine_sum 1.2k
rf28 f28 fine_sum 1.2k
rf29 f29 fine_sum 1.2k
rf30 f30 fine_sum 1.2k
rf31 f31 fine_sum 1.2k
rf32 f32 fine_sum 1.2k
rf33 f33 fine_sum 1.2k
rf34 f34 fine_sum 1.2k
rf35 f35 fine_sum 1.2k
rf36 f36 fine_sum 1.2k
rf37 f37 fine_sum 1.2k
rf38 f38 fine_sum 1.2k
rf39 f39 fine_sum 1.2k
rf40 f40 fine_sum 1.2k
rf41 f41 fine_sum 1.2k
rf42 f42 fine_sum 1.2k
rf43 f43 fine_sum 1.2k
rf44 f44 fine_sum 1.2k
rf45 f45 fine_sum 1.2k
rf46 f46 fine_sum 1.2k
rf47 f47 fine_sum 1.2k
rf48 f48 fine_sum 1.2k
rf49 f49 fine_sum 1.2k
rf50 f50 fine_sum 1.2k
rf51 f51 fine_sum 1.2k
rf52 f52 fine_sum 1.2k
rf53 f53 fine_sum 1.2k
rf54 f54 fine_sum 1.2k
rf55 f55 fine_sum 1.2k
rf56 f56 fine_sum 1.2k
rf57 f57 fine_sum 1.2k
rf58 f58 fine_sum 1.2k
rf59 f59 fine_sum 1.2k
rf60 f60 fine_sum 1.2k
rf61 f61 fine_sum 1.2k
rf62 f62 fine_sum 1.2k
rf63 f63 fine_sum 1.2k
rf64 f64 fine_sum 1.2k
rf65 f65 fine_sum 1.2k
rf66 f66 fine_sum 1.2k
rf67 f67 fine_sum 1.2k
rf68 f68 fine_sum 1.2k
rf69 f69 fine_sum 1.2k
rf70 f70 fine_sum 1.2k
rf71 f71 fine_sum 1.2k
rf72 f72 fine_sum 1.2k
rf73 f73 fine_sum 1.2k
rf74 f74 fine_sum 1.2k
rf75 f75 fine_sum 1.2k
rf76 f76 fine_sum 1.2k
rf77 f77 fine_sum 1.2k
rf78 f78 fine_sum 1.2k
rf79 f79 fine_sum 1.2k
rf80 f80 fine_sum 1.2k
rf81 f81 fine_sum 1.2k
rf82 f82 fine_sum 1.2k
rf83 f83 fine_sum 1.2k
rf84 f84 fine_sum 1.2k
rf85 f85 fine_sum 1.2k
rf86 f86 fine_sum 1.2k
rf87 f87 fine_sum 1.2k
rf88 f88 fine_sum 1.2k
rf89 f89 fine_sum 1.2k
rf90 f90 fine_sum 1.2k
rf91 f91 fine_sum 1.2k
rf92 f92 fine_sum 1.2k
rf93 f93 fine_sum 1.2k
rf94 f94 fine_sum 1.2k
rf95 f95 fine_sum 1.2k
rf96 f96 fine_sum 1.2k
rf97 f97 fine_sum 1.2k
rf98 f98 fine_sum 1.2k
rf99 f99 fine_sum 1.2k
rf100 f100 fine_sum 1.2k
rf101 f101 fine_sum 1.2k
rf102 f102 fine_sum 1.2k
rf103 f103 fine_sum 1.2k
rf104 f104 fine_sum 1.2k
rf105 f105 fine_sum 1.2k
rf106 f106 fine_sum 1.2k
rf107 f107 fine_sum 1.2k
rf108 f108 fine_sum 1.2k
rf109 f109 fine_sum 1.2k
rf110 f110 fine_sum 1.2k
rf111 f111 fine_sum 1.2k
rf112 f112 fine_sum 1.2k
rf113 f113 fine_sum 1.2k
rf114 f114 fine_sum 1.2k
rf115 f115 fine_sum 1.2k
rf116 f116 fine_sum 1.2k
rf117 f117 fine_sum 1.2k
rf118 f118 fine_sum 1.2k
rf119 f119 fine_sum 1.2k
rf120 f120 fine_sum 1.2k
rf121 f121 fine_sum 1.2k
rf122 f122 fine_sum 1.2k
rf123 f123 fine_sum 1.2k
rf124 f124 fine_sum 1.2k
rf125 f125 fine_sum 1.2k
rf126 f126 fine_sum 1.2k
rf127 f127 fine_sum 1.2k
vfine fine_sum 0 0
rc0 c0 coarse_sum 1.2k
rc1 c1 coarse_sum 0.6k
rc2 c2 coarse_sum 0.3k
rc3 c3 coarse_sum 0.15k
rc4 c4 coarse_sum 0.075k
rc5 c5 coarse_sum 0.0375k
rc6 c6 coarse_sum 0.01875k
vcoarse coarse_sum 0 0

.control
* preset registers for the loader (cycle, address, data in hex), read when the transient starts
echo 3 6 46 > writes.hex
echo 4 7 40 >> writes.hex
echo 5 8 80 >> writes.hex
echo 6 9 40 >> writes.hex
echo 7 0 11 >> writes.hex
tran 10p 590n 0 100p
let fine_count = i(vfine) * 1000
let coarse_code = i(vcoarse) * 1000
meas tran fine_1 find fine_count at=15.0n
meas tran fine_2 find fine_count at=40.0n
meas tran fine_3 find fine_count at=65.0n
meas tran fine_4 find fine_count at=90.0n
meas tran fine_5 find fine_count at=115.0n
meas tran fine_6 find fine_count at=140.0n
meas tran fine_7 find fine_count at=165.0n
meas tran fine_8 find fine_count at=190.0n
meas tran fine_9 find fine_count at=215.0n
meas tran fine_10 find fine_count at=240.0n
meas tran fine_11 find fine_count at=265.0n
meas tran fine_12 find fine_count at=290.0n
meas tran fine_13 find fine_count at=315.0n
meas tran fine_14 find fine_count at=340.0n
meas tran fine_15 find fine_count at=365.0n
meas tran fine_16 find fine_count at=390.0n
meas tran fine_17 find fine_count at=415.0n
meas tran fine_18 find fine_count at=440.0n
meas tran fine_19 find fine_count at=465.0n
meas tran fine_20 find fine_count at=490.0n
meas tran fine_21 find fine_count at=515.0n
meas tran fine_22 find fine_count at=540.0n
meas tran fine_23 find fine_count at=565.0n
meas tran fine_24 find fine_count at=590.0n
meas tran coarse find coarse_code at=590.0n
meas tran fb_rst_v find v(fb_rst) at=590.0n
meas tran lock_v find v(lock) at=590.0n
meas tran fine_end find fine_count at=589n
echo "fine_count = $&fine_end"
echo "coarse = $&coarse"
.endc
.end
