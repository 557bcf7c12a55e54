.subckt stave_pll vdda vddd vss en ref_in clk q0 q1 q2 q3 q4 q5 q6 q7 c0 c1 c2 c3 c4 c5 c6
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14
+ u0 u1 u2 u3 u4 u5 u6
+ fb_rst clk600 clk200

* reference buffer and logic clock
xrefbuf ref ref_in vddd vss sg13g2_buf_2
xclock clk ref vddd vss sg13g2_inv_1

* detector
xtdc ref fb40 q0 q1 q2 q3 q4 q5 q6 q7 vddd vss stave_tdc

* oscillator
xdco vdda vddd vss en c0 c1 c2 c3 c4 c5 c6
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14
+ u0 u1 u2 u3 u4 u5 u6
+ outp outn dco_out stave_dco

* dividers
xdiv2 dco_out q600 q600_b vddd vss stave_div2
* the /3 takes q600_b, so its state-dependent input load stays off the clk600 path
xdiv3 q600_b q200 vddd vss stave_div3
xdiv5 q200 fb_rst fb40 vddd vss stave_div5

* serializer clocks
xout600 q600 clk600 vddd vss stave_outbuf
xout200 q200 clk200 vddd vss stave_outbuf

* digital decoupling, beside the oscillator's own 50 pF
xdecap_digital vddd vss cap_cmim w=75u l=75u m=18 ; 150 pF keeps the detector's and dividers' edges off the buffer's supply
.ends
