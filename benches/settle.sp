STAVE settling with the real-number oscillator, /2 and /3, and the /5 and detector on transistors
* run.spice, written for each pass by benches/settle.py, holds the model header, the cells, the
* reference waveform, the detector, the model line of the logic with its oscillator and dividers, the
* step governor's window and the .tran line

.include run.spice

* vddd ramps from zero, so that the detector starts from power-up
vdigital vddd 0 pwl(0 0 1n {vdd})

* The IP's filtered branch of vddd, as in stave_pll. The behavioural /3 and clk200 buffer draw no
* current from it, so it drops a few mV less here than in the IP.
xfilter vddd vdd_filtered 0 rppd w=5u l=1.9u
xfilter_decap vdd_filtered 0 cap_cmim w=163u l=163u

* reference through 50 ohm, its kit buffer and the logic's clock inverter
rreference reference_source ref_in 50
xrefbuf ref ref_in vdd_filtered 0 sg13g2_buf_2
xclock clk ref vdd_filtered 0 sg13g2_inv_1
cclock clk 0 10f

* the detector's code bits into the logic's data pins with their wire, estimated
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f

* logic, oscillator, /2 and /3 in Icarus
ainputs [clk q7 q6 q5 q4 q3 q2 q1 q0] [clk_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [clk_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] [clk200_d reset_d lock_d] logic
aoutputs [clk200_d reset_d lock_d] [clk200 divider_reset lock] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* The /5 on transistors drives the detector, as in the IP and in the detector's characterisation,
* clocked through a kit inverter as there. A kit buffer in its place moved the detector's
* boundaries by a whole step, and a 50 ps ramp by half a step.
xdriver q200 clk200 vdd_filtered 0 sg13g2_inv_2
xdivider q200 divider_reset fb40 vdd_filtered 0 stave_div5

* Step governor, connected to nothing else: while the window is high, the integration's error control
* on a sine and a cosine of 10 GHz holds the time step near 12 ps, under the loop's 16.7 ps, where the
* detector converts. Corners of a waveform would do it only through breakpoints, after each of which
* ngspice cuts the step tenfold, at four times the cost.
bsine governor_sine 0 v = v(window) * sin(2 * pi * 10e9 * time)
csine governor_sine 0 1p
bcosine governor_cosine 0 v = v(window) * cos(2 * pi * 10e9 * time)
ccosine governor_cosine 0 1p

.option method=trap
* the bridges cut trtol to 1, which the detector's characterisation also uses
.option xtrtol=1
.save v(reference_source) v(ref) v(clk) v(fb40) v(q200) v(lock)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
rusage time
wrdata waves.txt v(reference_source) v(ref) v(clk) v(fb40) v(q200) v(lock)
quit
.endc
.end
