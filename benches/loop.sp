STAVE whole loop on transistors with the logic through d_cosim
* run.spice, written for each pass by benches/loop.py, holds the model header, the cells,
* the reference waveform, the logic's model line and the .tran line

.include run.spice

* supplies through 1 nH and 0.5 ohm
* vdda starts at its operating point, because a ramp would leave the coarse bank's off plates high for
* hundreds of ns; vddd ramps over 10 ns, so that the dynamic dividers start from power-up without ringing the package
vanalog analog_pad 0 {vdd}
ranalog analog_pad analog_wire 0.5
lanalog analog_wire vdda 1n
vdigital digital_pad 0 pwl(0 0 10n {vdd})
rdigital digital_pad digital_wire 0.5
ldigital digital_wire vddd 1n

* reference through 50 ohm
rreference reference_source ref_in 50

* the IP
xpll vdda vddd 0 vdda ref_in clk
+ q0 q1 q2 q3 q4 q5 q6 q7
+ c0 c1 c2 c3 c4 c5 c6
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14
+ u0 u1 u2 u3 u4 u5 u6
+ fb_rst clk600 clk200 stave_pll

* The bias filter's bypass is held on, as the IP's one-shot holds it for the first microseconds after
* en. In the IP the filter's 24 us has long settled when the loop locks, while in this deck the tank's
* start, coupled into the tail's gate, would leave the oscillator drifting by 7 to 10 kHz a microsecond.
vbypass xpll.xdco.xbias.release 0 {vdd}

* serializer loads, 300 um of Metal3 each
xload600 clk600 vddd 0 stave_serializer_load m=8
cwire600 clk600 0 60f
xload200 clk200 vddd 0 stave_serializer_load m=16
cwire200 clk200 0 60f

* logic inputs: a clock pin and eight data pins with their wire, estimated
cclock clk 0 10f
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
ainputs [clk clk200 q7 q6 q5 q4 q3 q2 q1 q0] [clk_d clk200_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* the logic, ports in declaration order with the most significant bit first
alogic [clk_d clk200_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ [c6_d c5_d c4_d c3_d c2_d c1_d c0_d fb_rst_d lock_d
+ u6_d u5_d u4_d u3_d u2_d u1_d u0_d
+ s14_d s13_d s12_d s11_d s10_d s9_d s8_d s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d]
+ logic

* logic outputs with the edges of a small standard cell, each bank line and fb_rst behind the
* 460 ohm pull-up of a sg13g2_buf_4, as the oscillator's characterisation drives them
aoutputs [c6_d c5_d c4_d c3_d c2_d c1_d c0_d fb_rst_d lock_d
+ u6_d u5_d u4_d u3_d u2_d u1_d u0_d
+ s14_d s13_d s12_d s11_d s10_d s9_d s8_d s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d]
+ [c6_out c5_out c4_out c3_out c2_out c1_out c0_out fb_rst_out lock
+ u6_out u5_out u4_out u3_out u2_out u1_out u0_out
+ s14_out s13_out s12_out s11_out s10_out s9_out s8_out s7_out s6_out s5_out s4_out s3_out s2_out s1_out s0_out]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=5f
rc6 c6_out c6 460
rc5 c5_out c5 460
rc4 c4_out c4 460
rc3 c3_out c3 460
rc2 c2_out c2 460
rc1 c1_out c1 460
rc0 c0_out c0 460
rfb_rst fb_rst_out fb_rst 460
ru6 u6_out u6 460
ru5 u5_out u5 460
ru4 u4_out u4 460
ru3 u3_out u3 460
ru2 u2_out u2 460
ru1 u1_out u1 460
ru0 u0_out u0 460
rs14 s14_out s14 460
rs13 s13_out s13 460
rs12 s12_out s12 460
rs11 s11_out s11 460
rs10 s10_out s10 460
rs9 s9_out s9 460
rs8 s8_out s8 460
rs7 s7_out s7 460
rs6 s6_out s6 460
rs5 s5_out s5 460
rs4 s4_out s4 460
rs3 s3_out s3 460
rs2 s2_out s2 460
rs1 s1_out s1 460
rs0 s0_out s0 460

* devices are silent in a transient, so a brief kick into one side of the tank stands in for the noise that starts it;
* it comes after the register loader's preset at time zero has reached the banks
ikick 0 xpll.outp pulse(0 0.5m 0.3n 50p 50p 100p)

.option method=trap
* the bridges would cut trtol to 1; ngspice's default of 7 keeps the time steps of the analog benches
.option xtrtol=7
.save v(ref_in) v(xpll.ref) v(clk) v(xpll.fb40) v(xpll.dco_out) v(vdda) v(vddd) v(xpll.vdd_filtered) i(vanalog)
+ i(vdigital)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata waves.txt v(ref_in) v(xpll.ref) v(clk) v(xpll.fb40) v(xpll.dco_out) v(vdda) v(vddd) v(xpll.vdd_filtered) i(vanalog) i(vdigital)
quit
.endc
.end
