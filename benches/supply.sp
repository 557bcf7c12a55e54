STAVE clk600 edge displacement from reference-periodic supply current, the logic on a supply of its own
* run.spice, written by benches/supply.py, holds the model header, the cells, the parameters activity and
* ground, the oscillator with its bank-line drivers, the /3 or its clock input's load, the decoupling and
* the filtered branch of vddd from stave_pll, the sources of the reference, the feedback and the logic's
* current, the .tran line and the control lines

.include run.spice

* supplies, each through 1 nH and 0.5 ohm
vanalog analog_pad 0 {vdd}
ranalog analog_pad analog_wire 0.5
lanalog analog_wire vdda 1n
* vddd rises over 10 ns, because the detector's latches and the dividers' dynamic nodes give no DC
* operating point that ngspice finds every time. A raised cosine leaves the package ringing by about
* 0.2 mV when the window opens at 25 ns, where a straight ramp leaves 1.3 mV.
vdigital digital_pad 0 pwl(0 0 0.625n {0.0096*vdd} 1.25n {0.0381*vdd} 1.875n {0.0843*vdd} 2.5n {0.1464*vdd} 3.125n {0.2222*vdd} 3.75n {0.3087*vdd} 4.375n {0.4025*vdd} 5n {0.5000*vdd}
+ 5.625n {0.5975*vdd} 6.25n {0.6913*vdd} 6.875n {0.7778*vdd} 7.5n {0.8536*vdd} 8.125n {0.9157*vdd} 8.75n {0.9619*vdd} 9.375n {0.9904*vdd} 10n {vdd})
rdigital digital_pad digital_wire 0.5
ldigital digital_wire vddd 1n
vlogic logic_pad 0 {vdd}
rlogic logic_pad logic_wire 0.5
llogic logic_wire vdd_logic 1n

* Ground returns are 1 nH and 0.5 ohm. The IP's and the logic's each have their own and meet on the
* board, or the logic's joins the IP's on chip and shares its package, or both are ideal. Substrate
* coupling between the domains is not modelled.
.if (ground == 0)
vground vss 0 0
vlogic_ground vss_logic 0 0
.elseif (ground == 1)
rground vss ground_wire 0.5
lground ground_wire 0 1n
vlogic_ground vss_logic vss 0
.else
rground vss ground_wire 0.5
lground ground_wire 0 1n
rground_logic vss_logic logic_ground_wire 0.5
lground_logic logic_ground_wire 0 1n
.endif

* clock path: /2, 600 MHz buffer, 300 um of Metal3 (60 fF, about 55 ohm), 8 serializer clock pins
xdiv2 dco_out q600 q600_b vddd vss stave_div2
xout600 q600 w600 vddd vss stave_outbuf
cw600a w600 vss 30f
rw600 w600 clk600 55
cw600b clk600 vss 30f
xload600 clk600 vddd vss stave_serializer_load m=8

.if (activity == 1)
* /5 out of reset, behind the /3 that run.spice clocks as stave_pll does, both on the filtered branch
xdiv5 q200 vss fb40 vdd_filtered vss stave_div5
xfeedback_load fb40_b fb40 vdd_filtered vss sg13g2_inv_1

* 200 MHz to the word logic with the same wire, 16 clock pins, which draw from the logic's supply
xout200 q200 w200 vdd_filtered vss stave_outbuf
cw200a w200 vss 30f
rw200 w200 clk200 55
cw200b clk200 vss 30f
xload200 clk200 vdd_logic vss_logic stave_serializer_load m=16

* reference through 50 ohm into the IP's buffer, which also feeds the logic's clock inverter
rreference reference_source ref_in 50
xrefbuf ref ref_in vdd_filtered vss sg13g2_buf_2
xclock clk ref vdd_filtered vss sg13g2_inv_1
cclock clk vss 10f

* The open-loop /5 falls at an arbitrary phase of the reference, so the detector's feedback edge comes
* from a source at its lock point through a kit buffer, and the /5 drives an inverter of the same load.
* The buffer sits on the branch, because in stave_pll the /5 charges the detector's input from it.
rfeedback feedback_source feedback_in 50
xfeedback fb feedback_in vdd_filtered vss sg13g2_buf_2

* detector, its codes into the logic's inputs (about 5 fF each)
xtdc ref fb q0 q1 q2 q3 q4 q5 q6 q7 vdd_filtered vss stave_tdc
cq0 q0 vss 5f
cq1 q1 vss 5f
cq2 q2 vss 5f
cq3 q3 vss 5f
cq4 q4 vss 5f
cq5 q5 vss 5f
cq6 q6 vss 5f
cq7 q7 vss 5f
.endif

istart vss outp pulse(0 12m 0.1n 20p 20p 130p)

.option method=trap
.end
