STAVE oscillator impulse sensitivity from small charge kicks
* run.spice, written by benches/noise.py, holds the model header, the cells, the band's code lines,
* the kicks into outp and the .tran line

.include run.spice

* supplies through 1 nH and 0.5 ohm
vanalog analog_pad 0 {vdd}
ranalog analog_pad analog_wire 0.5
lanalog analog_wire vdda 1n
vdigital digital_pad 0 {vdd}
rdigital digital_pad digital_wire 0.5
ldigital digital_wire vddd 1n

* oscillator, enabled from vdda
xdco vdda vddd 0 vdda c0 c1 c2 c3 c4 c5 c6
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14
+ u0 u1 u2 u3 u4 u5 u6 outp outn dco_out stave_dco

* the buffer's load, the /2 with the /3 clock input and the output buffer's first stage (about 8 fF)
xdiv2 dco_out q600 q600_b vddd 0 stave_div2
cdivider q600 0 8f

* a start pulse of about the steady charge, so the amplitude settles within 15 ns
istart 0 outp pulse(0 12m 0.1n 20p 20p 130p)

.option method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata waves.txt v(outp) v(outn)
quit
.endc
.end
