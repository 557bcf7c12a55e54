.subckt stave_pll vdda vddd vss en ref_in clk q0 q1 q2 q3 q4 q5 q6 q7 c0 c1 c2 c3 c4 c5 c6
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14
+ u0 u1 u2 u3 u4 u5 u6
+ fb_rst clk600 clk200

* reference buffer and logic clock
xrefbuf ref ref_in vdd_filtered vss sg13g2_buf_2
xclock clk ref vdd_filtered vss sg13g2_inv_1

* detector
xtdc ref fb40 q0 q1 q2 q3 q4 q5 q6 q7 vdd_filtered vss stave_tdc

* oscillator
xdco vdda vddd vss en c0 c1 c2 c3 c4 c5 c6
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14
+ u0 u1 u2 u3 u4 u5 u6
+ outp outn dco_out stave_dco

* dividers
xdiv2 dco_out q600 q600_b vddd vss stave_div2
* the /3 takes q600_b, so its state-dependent input load stays off the clk600 path
xdiv3 q600_b q200 vdd_filtered vss stave_div3
xdiv5 q200 fb_rst fb40 vdd_filtered vss stave_div5

* serializer clocks
xout600 q600 clk600 vddd vss stave_outbuf
xout200 q200 clk200 vdd_filtered vss stave_outbuf

* filtered branch of vddd
* the detector, the /3 and /5 and the 200 MHz side draw their reference-rate current through this
* filter, so their ripple stays off the DCO buffer, the /2 and the clk600 buffer on vddd itself
xfilter vddd vdd_filtered vss rppd w=5u l=1.9u ; 100 ohm, about 10 mV of drop at the branch's 0.1 mA
xfilter_decap vdd_filtered vss cap_cmim w=163u l=163u ; 40 pF, corner near 40 MHz
* digital decoupling, beside the oscillator's own 50 pF
xdecap_digital vddd vss cap_cmim w=75u l=75u m=18 ; 150 pF holds vddd against the DCO buffer's, the /2's and the clk600 buffer's edges
.ends
