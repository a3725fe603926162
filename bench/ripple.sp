mr_reg with mr_ring and mr_bias under 1% ripple on one rail

* python3 -m mallard.ripple writes this deck once for each rail and sets the line below, starting
* each run from the operating point (tramp=0, .ic on every node) with a shorter lead. Below 5 MHz
* it runs a rising and a falling step on each rail instead and reads the response from them, and
* at DC it reads each rail's step against a run without one.
.param rail=0 ripple_hz=1e7 band=4 vdctl=0.03 vosp=0 vosn=0 tramp=1n tup=60n polarity=1

* Against a 2.5 ps step, a 5 ps step moved the 10 MHz result by 1% and a 10 ps step by 7%,
* so a sine below 5 MHz, a microsecond or more when the deck is run on its own, takes 10 ps.
.param tmax={ripple_hz > 0 && ripple_hz < 5e6 ? 10p : 5p}
.param tsettle=20n
.param period={ripple_hz > 0 ? 1/ripple_hz : 0}
.param tend={tup+tsettle+period+6n}
.param amp={0.01*vdd*polarity} omega={6.283185307179586*ripple_hz}

* supply and ground, the chip between vddc and vssc
* Run on its own, the chip powers up from zero in tramp, because the operating point of the
* whole loop fails to converge at some corners. The ripple goes on the chosen rail (0 VDD,
* 1 ground) from tup. Zero ripple_hz gives a 1% step instead, falling with polarity=-1 and none
* with polarity=0, the run that the bench reads a DC step against.
Bwave wave 0 v = 'amp*(ripple_hz > 0 ? (time > tup ? sin(omega*(time-tup)) : 0) : min(max((time-tup)/0.2n,0),1))'
Bdd vddc 0 v = '(tramp > 0 ? min(time/tramp,1) : 1)*vdd + (rail == 0 ? v(wave) : 0)'
Bss vssc 0 v = 'rail == 1 ? v(wave) : 0'

* band code and control about vcm (band 4 at vd = +0.03 V runs near 4.69 GHz at tt)
Vb0 band0 vssc {vdd*(band-2*floor(band/2))}
Vb1 band1 vssc {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 band2 vssc {vdd*floor(band/4)}
Vpre preset vssc 0
Vvd vd vssc {vdctl}
Ehalf half vssc vd vssc 0.5
Ecp vcp half vcm vssc 1
Ecn vcn vssc vcm half 1

Xbias vddc vssc vddc preset vcm vref0 nbias t0 t1 t2 t3 t4 t5 t6 t7 mr_bias
Xreg vddc vssc vcp vcn vref0 vcm nbias vddc vp vn mr_reg vosp={vosp} vosn={vosn}
Xring vddc vssc vp vn band0 band1 band2 ph1 ph2 ph3 mr_ring

* buffer input stand-in
Xload1 vssc vddc ph1 out1 INVx1_ASAP7_75t_R
Xload2 vssc vddc ph1 out2 INVx1_ASAP7_75t_R

* crossing level and timing read back by the control block, measurements only
Bmid mid 0 v='(v(vp)+v(vn))/2'
Vhz hz 0 {ripple_hz}
Vt0 t0 0 {tup}
Vts ts 0 {tsettle}

.options method=trap
.tran {tmax} {tend} 0 {tmax} uic

.control
run
let hz = v(hz)[0]
let ts = v(ts)[0]
let t0 = v(t0)[0]
let pct = 0
let fghz = 0

if hz > 0
  * 16 windows of 20 cycles spread over one whole ripple period after settling
  let per = 1/hz
  let fk = vector(16)*0
  let tk = vector(16)*0
  foreach w 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let ta = t0+ts+$w*per/16
    let tb = ta+per/16
    meas tran a{$w} when v(ph1)=v(mid) rise=1 from=$&ta to=$&tb
    meas tran b{$w} when v(ph1)=v(mid) rise=21 from=$&ta to=$&tb
    let fk[$w] = 20/(b{$w}-a{$w})
    let tk[$w] = (a{$w}+b{$w})/2
  end
  if vecmin(fk) <= 0
    echo "ripple bench: a measurement window found no 20 cycles"
    quit 1
  end

  * least-squares fit of c + a sin + b cos at the ripple frequency
  let ph = 2*pi*hz*(tk-t0)
  let sn = sin(ph)
  let cs = cos(ph)
  let n = 16
  let s1 = mean(sn)*n
  let c1 = mean(cs)*n
  let ss = mean(sn*sn)*n
  let cc = mean(cs*cs)*n
  let sc = mean(sn*cs)*n
  let y0 = mean(fk)*n
  let ys = mean(fk*sn)*n
  let yc = mean(fk*cs)*n
  let det = n*(ss*cc-sc*sc)-s1*(s1*cc-sc*c1)+c1*(s1*sc-ss*c1)
  let fc = (y0*(ss*cc-sc*sc)-s1*(ys*cc-sc*yc)+c1*(ys*sc-ss*yc))/det
  let fa = (n*(ys*cc-sc*yc)-y0*(s1*cc-sc*c1)+c1*(s1*yc-ys*c1))/det
  let fb = (n*(ss*yc-ys*sc)-s1*(s1*yc-ys*c1)+y0*(s1*sc-ss*c1))/det
  let pct = 100*sqrt(fa*fa+fb*fb)/fc
  let fghz = fc/1e9
end
if hz = 0
  * 1% step: 20 cycles just before it against 20 cycles after settling
  let ta = t0-6n
  let tb = t0+ts
  meas tran a0 when v(ph1)=v(mid) rise=1 from=$&ta to=$&t0
  meas tran b0 when v(ph1)=v(mid) rise=21 from=$&ta to=$&t0
  meas tran a1 when v(ph1)=v(mid) rise=1 from=$&tb
  meas tran b1 when v(ph1)=v(mid) rise=21 from=$&tb
  let f0 = 20/(b0-a0)
  let f1 = 20/(b1-a1)
  let pct = 100*abs(f1-f0)/f0
  let fghz = f0/1e9
end

* Operating point over the 6 ns before the ripple starts: the rails, the vp amplifier's reference,
* and each amplifier's output with the nodes that bound its range.
let tq = t0-6n
meas tran vp_dc avg v(vp) from=$&tq to=$&t0
meas tran vn_dc avg v(vn) from=$&tq to=$&t0
meas tran vdd_dc avg v(vddc) from=$&tq to=$&t0
meas tran vss_dc avg v(vssc) from=$&tq to=$&t0
meas tran vrefp_dc avg v(xreg.vrefp) from=$&tq to=$&t0
meas tran po_dc avg v(xreg.po) from=$&tq to=$&t0
meas tran pta_dc avg v(xreg.pta) from=$&tq to=$&t0
meas tran no_dc avg v(xreg.no) from=$&tq to=$&t0
meas tran nta_dc avg v(xreg.nta) from=$&tq to=$&t0
meas tran nls_dc avg v(xreg.nls2) from=$&tq to=$&t0
echo "op_vp = $&vp_dc"
echo "op_vn = $&vn_dc"
echo "op_vdd = $&vdd_dc"
echo "op_vss = $&vss_dc"
echo "op_vrefp = $&vrefp_dc"
echo "op_po = $&po_dc"
echo "op_pta = $&pta_dc"
echo "op_no = $&no_dc"
echo "op_nta = $&nta_dc"
echo "op_nls = $&nls_dc"

* A failed measurement leaves a zero frequency, and then no figure is printed.
if fghz <= 0
  echo "ripple bench: a measurement failed"
  quit 1
end
echo "pct = $&pct"
echo "f_ghz = $&fghz"
.endc
.end
