STAVE reference spur from the fine bank's code update across a segment boundary
* run.spice, written by benches/spur.py, holds the model header, the cells, the parameter ground, the
* oscillator with its bank-line drivers, the /3's clock input, the decoupling, the sources at the
* switched lines' driver inputs and the .tran line
* fine code 63 is s0..s6 and u0..u6 high, 64 is s0..s7 high, so the update switches s7 and all seven units

.include run.spice

* supplies, each through 1 nH and 0.5 ohm
vanalog analog_pad 0 {vdd}
ranalog analog_pad analog_wire 0.5
lanalog analog_wire vdda 1n
vdigital digital_pad 0 {vdd}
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

* /2, with the /3's clock input on the output that stave_pll gives it in run.spice
xdiv2 dco_out q600 q600_b vddd vss stave_div2

istart vss outp pulse(0 12m 0.1n 20p 20p 130p)

.option method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata waves.txt v(outp) v(outn) v(dco_out) v(vddd) v(vss) v(vdd_logic)
quit
.endc
.end
