STAVE divider chain and reference path timing for the real-number model
* run.spice, written by model/fit.py, holds the model header, the cells, the oscillator's frequency
* and swing, the reset schedule and the .tran line

.include run.spice

* vddd ramps from zero so that the dynamic dividers start from power-up
vanalog vdda 0 {vdd}
vdigital vddd 0 pwl(0 0 1n {vdd})

* the tank at the oscillator's frequency and swing, where the oscillator's edges are taken
* the complementary pair holds the tank's common mode near 0.65 of the supply (0.70 V slow to 0.85 V fast)
vtankp tankp_source 0 sin({0.65*vdd} {swing} {fosc})
vtankn tankn_source 0 sin({0.65*vdd} {-swing} {fosc})
rtankp tankp_source outp 100
rtankn tankn_source outn 100

* fine bank on the tank, segment 0 driven by the register stand-in below
xfine outp outn line 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 vdda 0 stave_fine_bank

* filtered branch of vddd as in stave_pll
* The branch's 100 ohm and 40 pF follow the supply's rise with about 4 ns, so the branch is 0.75 V
* at 5 ns and 1.09 V at 12 ns at tt, and within 2 mV of its level only from about 30 ns.
xfilter vddd vdd_filtered 0 rppd w=5u l=1.9u
xfilter_decap vdd_filtered 0 cap_cmim w=163u l=163u

* oscillator buffer and dividers as in stave_pll
xbuffer outp outn dco_out vddd 0 stave_dco_buffer
xdiv2 dco_out q600 q600_b vddd 0 stave_div2
xdiv3 q600_b q200 vdd_filtered 0 stave_div3
xdiv5 q200 fb_rst fb40 vdd_filtered 0 stave_div5

* serializer clocks: buffer, 300 um of Metal3 (60 fF, about 55 ohm), 8 and 16 clock pins
xout600 q600 w600 vddd 0 stave_outbuf
cw600a w600 0 30f
rw600 w600 clk600 55
cw600b clk600 0 30f
xload600 clk600 vddd 0 stave_serializer_load m=8
xout200 q200 w200 vdd_filtered 0 stave_outbuf
cw200a w200 0 30f
rw200 w200 clk200 55
cw200b clk200 0 30f
xload200 clk200 vddd 0 stave_serializer_load m=16

* reference through 50 ohm, its buffer and the logic's clock inverter
vreference reference_source 0 pulse(0 {vdd} {treference} 50p 50p {12.5n-50p} 25n)
rreference reference_source ref_in 50
xrefbuf ref ref_in vdd_filtered 0 sg13g2_buf_2
xclock clk ref vdd_filtered 0 sg13g2_inv_1

* detector with its logic inputs, about 5 fF each through the cosim bridge
xtdc ref fb40 q0 q1 q2 q3 q4 q5 q6 q7 vdd_filtered 0 stave_tdc
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f

* a kit flip-flop on clk toggles segment 0, standing in for the logic's output register
xregister line line_b clk line_b vddd vddd 0 sg13g2_dfrbp_1

* divider reset from the logic through a kit inverter, released twice half a 200 MHz cycle apart
vreset reset_source 0 pwl(0 0 {trelease1} 0 {trelease1+100p} {vdd} {treset2} {vdd} {treset2+100p} 0
+ {trelease2} 0 {trelease2+100p} {vdd})
xresetdriver fb_rst reset_source vddd 0 sg13g2_inv_1

.option method=trap

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata timing.txt v(outp) v(outn) v(reference_source) v(ref) v(fb40) v(fb_rst) v(q600) v(q200) v(clk600) v(clk200) v(line) v(q600_b) v(vdd_filtered)
quit
.endc
.end
