stave dco at coarse 64, fine 64: frequency, swing, device peak, power
.include $ROOT/circuits/stave_dco.sp
.param coarse=64 fine=64
.option method=trap

* supplies through the package, 1 nH and 0.5 ohm each
Vdda sa 0 {vdd}
La sa sa1 1n
Ra sa1 vdda 0.5
Vddd sd 0 {vdd}
Ld sd sd1 1n
Rd sd1 vddd 0.5
Vss vss 0 0
Ven en 0 {vdd}

* coarse code, binary, each line through the 460 ohm of a sg13g2_buf_4 driver
Vc0 c0_source 0 {vdd*(floor(coarse/1)-2*floor(coarse/2))}
Rc0 c0_source c0 460
Vc1 c1_source 0 {vdd*(floor(coarse/2)-2*floor(coarse/4))}
Rc1 c1_source c1 460
Vc2 c2_source 0 {vdd*(floor(coarse/4)-2*floor(coarse/8))}
Rc2 c2_source c2 460
Vc3 c3_source 0 {vdd*(floor(coarse/8)-2*floor(coarse/16))}
Rc3 c3_source c3 460
Vc4 c4_source 0 {vdd*(floor(coarse/16)-2*floor(coarse/32))}
Rc4 c4_source c4 460
Vc5 c5_source 0 {vdd*(floor(coarse/32)-2*floor(coarse/64))}
Rc5 c5_source c5 460
Vc6 c6_source 0 {vdd*(floor(coarse/64)-2*floor(coarse/128))}
Rc6 c6_source c6 460

* fine code: segment lines below code div 8 and unit lines below code mod 8 are high, each through 460 ohm
Vs0 s0_source 0 {floor(fine/8)>0 ? vdd : 0}
Rs0 s0_source s0 460
Vs1 s1_source 0 {floor(fine/8)>1 ? vdd : 0}
Rs1 s1_source s1 460
Vs2 s2_source 0 {floor(fine/8)>2 ? vdd : 0}
Rs2 s2_source s2 460
Vs3 s3_source 0 {floor(fine/8)>3 ? vdd : 0}
Rs3 s3_source s3 460
Vs4 s4_source 0 {floor(fine/8)>4 ? vdd : 0}
Rs4 s4_source s4 460
Vs5 s5_source 0 {floor(fine/8)>5 ? vdd : 0}
Rs5 s5_source s5 460
Vs6 s6_source 0 {floor(fine/8)>6 ? vdd : 0}
Rs6 s6_source s6 460
Vs7 s7_source 0 {floor(fine/8)>7 ? vdd : 0}
Rs7 s7_source s7 460
Vs8 s8_source 0 {floor(fine/8)>8 ? vdd : 0}
Rs8 s8_source s8 460
Vs9 s9_source 0 {floor(fine/8)>9 ? vdd : 0}
Rs9 s9_source s9 460
Vs10 s10_source 0 {floor(fine/8)>10 ? vdd : 0}
Rs10 s10_source s10 460
Vs11 s11_source 0 {floor(fine/8)>11 ? vdd : 0}
Rs11 s11_source s11 460
Vs12 s12_source 0 {floor(fine/8)>12 ? vdd : 0}
Rs12 s12_source s12 460
Vs13 s13_source 0 {floor(fine/8)>13 ? vdd : 0}
Rs13 s13_source s13 460
Vs14 s14_source 0 {floor(fine/8)>14 ? vdd : 0}
Rs14 s14_source s14 460
Vu0 u0_source 0 {fine-8*floor(fine/8)>0 ? vdd : 0}
Ru0 u0_source u0 460
Vu1 u1_source 0 {fine-8*floor(fine/8)>1 ? vdd : 0}
Ru1 u1_source u1 460
Vu2 u2_source 0 {fine-8*floor(fine/8)>2 ? vdd : 0}
Ru2 u2_source u2 460
Vu3 u3_source 0 {fine-8*floor(fine/8)>3 ? vdd : 0}
Ru3 u3_source u3 460
Vu4 u4_source 0 {fine-8*floor(fine/8)>4 ? vdd : 0}
Ru4 u4_source u4 460
Vu5 u5_source 0 {fine-8*floor(fine/8)>5 ? vdd : 0}
Ru5 u5_source u5 460
Vu6 u6_source 0 {fine-8*floor(fine/8)>6 ? vdd : 0}
Ru6 u6_source u6 460

* dco and the /2 input with its wire
Xdco vdda vddd vss en c0 c1 c2 c3 c4 c5 c6 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14
+ u0 u1 u2 u3 u4 u5 u6 outp outn out stave_dco
Cdiv out vss 10f
Cwire out vss 10f

* the tank starts from 20 mV across the coil near its common mode
.ic v(outp)={0.6*vdd+0.01} v(outn)={0.6*vdd-0.01}

.tran 5p 40n 0 16.7p
.control
run
let vd = v(outp) - v(outn)
let vddv = mean(v(sa))
meas tran t1 when vd=0 rise=1 td=20n
meas tran t2 when vd=0 rise=2 td=20n
meas tran tl when vd=0 rise=last
let n = floor((tl - t1)/(t2 - t1) + 0.5)
let f_ghz = n/(tl - t1)/1e9
print f_ghz
meas tran vpmax max v(outp) from=20n to=40n
meas tran vpavg avg v(outp) from=20n to=40n
let swing_v = vpmax - vpavg
echo "swing_v = $&swing_v"
* device terminal voltages: pairs, tail, coarse switches and plates; varactors and pmos sources are against vdda and vss
let tail = v(xdco.xcore.tail)
let d3 = v(outp) - tail
let d4 = v(outn) - tail
let d7 = v(xdco.xcoarse.p6) - v(xdco.xcoarse.n6)
let d8 = v(vdda) - v(outp)
let d9 = v(vdda) - v(outn)
meas tran pk1 max vd from=10n to=40n
meas tran pk2 min vd from=10n to=40n
meas tran pk3 max d3 from=10n to=40n
meas tran pk4 max d4 from=10n to=40n
meas tran pk5 max v(outp) from=10n to=40n
meas tran pk6 max v(outn) from=10n to=40n
meas tran pk7 max d7 from=10n to=40n
meas tran pk8 min d7 from=10n to=40n
meas tran pk9 max d8 from=10n to=40n
meas tran pk10 max d9 from=10n to=40n
meas tran pk11 max v(xdco.xcoarse.p6) from=10n to=40n
meas tran pk12 max v(xdco.xcoarse.p0) from=10n to=40n
meas tran pk13 max tail from=10n to=40n
let peak_v = max(abs(pk1), abs(pk2))
let peak_v = max(peak_v, pk3)
let peak_v = max(peak_v, pk4)
let peak_v = max(peak_v, pk5)
let peak_v = max(peak_v, pk6)
let peak_v = max(peak_v, abs(pk7))
let peak_v = max(peak_v, abs(pk8))
let peak_v = max(peak_v, pk9)
let peak_v = max(peak_v, pk10)
let peak_v = max(peak_v, pk11)
let peak_v = max(peak_v, pk12)
let peak_v = max(peak_v, pk13)
echo "peak_v = $&peak_v"
meas tran ia avg i(Vdda) from=20n to=40n
meas tran id avg i(Vddd) from=20n to=40n
let power_mw = -(ia + id)*vddv*1e3
echo "power_mw = $&power_mw"
let vth90 = 1.8*swing_v
meas tran tstart when vd=vth90 rise=1
let start_ns = tstart*1e9
echo "start_ns = $&start_ns"
echo "sim_ns = 40"
rusage time
.endc
.end
