STAVE divider chain: /2, /3, /5 with both output buffers into the serializer loads
.include $ROOT/benches/serializer_load.sp
.param fin=1.2g
.param tin={1/fin}
.param trst=12n
.param trel=32n
.option method=trap
.csparam vsup={vdd}
* supply ramps up in 1 ns: a clean start point, and a power-up test of self-starting
vsupply vddd 0 pwl(0 0 1n {vdd})

* 1.2 GHz clock with 40 ps edges behind a kit inverter, as the DCO buffer would give
vclock source 0 pulse(0 {vdd} {tin/2} 40p 40p {tin/2-40p} {tin})
xdriver clk source vddd 0 sg13g2_inv_2

* reset from the logic: a kit inverter, high from trst to trel
vreset resetn 0 pulse({vdd} 0 {trst} 100p 100p {trel-trst} 1)
xresetdriver rst resetn vddd 0 sg13g2_inv_1

* filtered branch of vddd as in stave_pll
xfilter vddd vdd_filtered 0 rppd w=5u l=1.9u
xfilter_decap vdd_filtered 0 cap_cmim w=163u l=163u

* divider chain as in stave_pll, the /3 and /5 on the branch
xdiv2 clk q600 q600_b vddd 0 stave_div2
xdiv3 q600_b q200 vdd_filtered 0 stave_div3
xdiv5 q200 rst fb40 vdd_filtered 0 stave_div5
cfb fb40 0 5f

* 600 MHz to the serializer: buffer, 300 um of Metal3 (60 fF, about 55 ohm), 8 clock pins
xbuf600 q600 w600 vddd 0 stave_outbuf
cw600a w600 0 30f
rw600 w600 clk600 55
cw600b clk600 0 30f
xload600 clk600 vddd 0 stave_serializer_load m=8

* 200 MHz to the word logic: same wire, 16 clock pins
xbuf200 q200 w200 vdd_filtered 0 stave_outbuf
cw200a w200 0 30f
rw200 w200 clk200 55
cw200b clk200 0 30f
xload200 clk200 vddd 0 stave_serializer_load m=16

.control
tran 5p 110n 0 16.7p
* node voltages as fractions of the supply, crossings at one half
let n_clk = v(clk)/vsup
let n_q600_b = v(q600_b)/vsup
let n_q200 = v(q200)/vsup
let n_clk600 = v(clk600)/vsup
let n_clk200 = v(clk200)/vsup
let n_fb40 = v(fb40)/vsup
let n_rst = v(rst)/vsup
* frequencies over the last cycles
meas tran p600 trig n_clk600 val=0.5 rise=1 td=90n targ n_clk600 val=0.5 rise=11 td=90n
meas tran p200 trig n_clk200 val=0.5 rise=1 td=90n targ n_clk200 val=0.5 rise=3 td=90n
meas tran trstfall when n_rst=0.5 fall=1
set tds = $&trstfall
meas tran tq1 when n_fb40=0.5 rise=1 td=$tds
meas tran tq3 when n_fb40=0.5 rise=3 td=$tds
let f600_mhz = 10/p600/1e6
let f200_mhz = 2/p200/1e6
let f40_mhz = 2/(tq3-tq1)/1e6
let rst_to_q_ns = (tq1-trstfall)/1e-9
* duty at the load, mean high time over the last ten cycles
let hsum = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  meas tran tr when n_clk600=0.5 rise=$k td=90n
  meas tran tf when n_clk600=0.5 fall=$k td=90n
  let hsum = hsum + tf - tr
end
let hmean = hsum/10
if hmean < 0
  let hmean = hmean + p600/10
end
let duty_pct = 100*hmean/(p600/10)
* latency from the div2 clk edge to fb40, stage by stage back from the fb40 edge through q600_b,
* which clocks the /3 (each window is shorter than the input period and longer than the stage delay)
let t0 = tq3 - 3n
set t0s = $&t0
meas tran t200 when n_q200=0.5 rise=1 td=$t0s
let t1 = t200 - 1n
set t1s = $&t1
meas tran t600 when n_q600_b=0.5 rise=1 td=$t1s
let t2 = t600 - 0.5n
set t2s = $&t2
meas tran tclk when n_clk=0.5 rise=1 td=$t2s
let latency_ps = (tq3-tclk)/1e-12
let d5_ps = (tq3-t200)/1e-12
let d3_ps = (t200-t600)/1e-12
let d2_ps = (t600-tclk)/1e-12
* supply current over one 40 MHz cycle at the end, after the branch's 40 pF has charged
meas tran supply_mean avg i(vsupply) from=85n to=110n
let supply_ua = -supply_mean/1e-6
print f600_mhz f200_mhz f40_mhz duty_pct rst_to_q_ns latency_ps d2_ps d3_ps d5_ps supply_ua
.endc
.end
