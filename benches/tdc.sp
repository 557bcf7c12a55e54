stave tdc bench: pfd, vernier lines and arbiters at one phase offset

* offset is fb minus ref in ps; first is the offset of the first cycle; second scales the second fb edge (0 for a missing edge)
.param offset=0
.param first=offset
.param second=1
.param edge=80p
.param tref1=3n
.param period=25n
.param tref2={tref1+period}
.param tfb1={tref1+first*1p}
.param tfb2={tref2+offset*1p}

vbuf vbuf 0 {vdd}
vtdc vtdc 0 {vdd}
vref ref_src 0 pulse(0 {vdd} {tref1} {edge} {edge} {period/2-edge} {period})
rref ref_src ref_pad 50
xrefbuf ref ref_pad vbuf 0 sg13g2_buf_2
vfb fb_src 0 pwl(0 0 {tfb1} 0 {tfb1+edge} {vdd} {tfb1+period/2} {vdd} {tfb1+period/2+edge} 0
+ {tfb2} 0 {tfb2+edge} {vdd*second} {tfb2+period/2} {vdd*second} {tfb2+period/2+edge} 0)
rfb fb_src fb_pad 50
xfbbuf fb fb_pad vbuf 0 sg13g2_buf_2

xtdc ref fb q0 q1 q2 q3 q4 q5 q6 q7 vtdc 0 stave_tdc
* logic inputs through the cosim bridge, about 5 fF each
c0 q0 0 5f
c1 q1 0 5f
c2 q2 0 5f
c3 q3 0 5f
c4 q4 0 5f
c5 q5 0 5f
c6 q6 0 5f
c7 q7 0 5f

.option method=trap
.control
tran 2p 52.9n 0 1p
let supply = v(vtdc)[0]
let half = supply / 2
meas tran tedge2 when v(ref)=half rise=2
meas tran energy integ i(vtdc) from=27.9n to=52.9n
let power_uw = -energy * supply / 25n * 1e6
let code1 = 0
let code = 0
let settle = 0
foreach i 0 1 2 3 4 5 6 7
  meas tran qa find v(q$i) at=15.5n
  meas tran qb find v(q$i) at=40.5n
  let code1 = code1 + (qa gt half)
  let code = code + (qb gt half)
  meas tran tlast when v(q$i)=half cross=LAST
  if tlast gt tedge2
    if (tlast - tedge2) gt settle
      let settle = tlast - tedge2
    end
  end
end
let settle_ps = settle * 1e12
echo "code_first = $&code1"
echo "code = $&code"
echo "settle_ps = $&settle_ps"
echo "power_uw = $&power_uw"
.endc
.end
