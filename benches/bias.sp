STAVE bias from power-up: the en edge, the filter bypass's one-shot and its release
* run.spice, written by benches/bias.py for each case, holds the model header, the cells, the supply
* and en sources, the initial conditions and the .tran line

.include run.spice
.option method=trap

* vdda through the package, 1 nH and 0.5 ohm, with the oscillator's own 200 pF of decoupling
ranalog analog_pad analog_wire 0.5
lanalog analog_wire vdda 1n
cdecouple vdda 0 200p

* en through the output resistance of a small standard cell
ren en_source en 1k

* the bias with the core's tail as its load; the core's outputs are joined, so it sits at its balanced
* operating point without oscillating, since ten microseconds at 1.2 GHz would cost about 8 CPU minutes
xbias vdda 0 en vbn stave_bias
xcore tank tank vbn vdda 0 stave_dco_core

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vdda) v(en) v(vbn) v(xbias.raw) v(xbias.release) @n.xbias.xm11.nsg13_lv_nmos[vth]
run
wrdata waves.txt v(vdda) v(en) v(vbn) v(xbias.raw) v(xbias.release) @n.xbias.xm11.nsg13_lv_nmos[vth]
rusage time
.endc
.end
