mr_reg with mr_ring and mr_bias under 1% ripple on VDD, then on ground

* Against a 2.5 ps step, a 5 ps step moved the 10 MHz result by 1% and a 10 ps step by 7%,
* far inside the margin, so the 1 MHz run, two microseconds long, takes 10 ps.
.param tmax={ripple_hz > 0 && ripple_hz < 5e6 ? 10p : 5p}
.param band=4 vdctl=0.03
.param tup=60n tsettle=20n tgap=20n
.param period={ripple_hz > 0 ? 1/ripple_hz : 0}
.param t1={tup} t2={tup+tsettle+period+tgap}
.param tend={t2+tsettle+period+6n}
.param amp={0.01*vdd} omega={6.283185307179586*ripple_hz}

* supply and ground, the chip between vddc and vssc
* The chip powers up from zero in the first 1 ns, because the operating point of the whole
* loop fails to converge at some corners. The ripple goes on VDD from t1 for one settling time
* and one period, then on ground from t2. Zero ripple_hz gives a 1% step instead.
Bdd vddc 0 v = 'min(time/1n,1)*vdd + amp*(ripple_hz > 0 ? (time > t1 && time < t2-tgap ? sin(omega*(time-t1)) : 0) : min(max((time-t1)/0.2n,0),1))'
Bss vssc 0 v = 'amp*(ripple_hz > 0 ? (time > t2 ? sin(omega*(time-t2)) : 0) : min(max((time-t2)/0.2n,0),1))'

* band 4 at vd = +0.03 V runs near 4.69 GHz at tt
Vb0 band0 vssc 0
Vb1 band1 vssc 0
Vb2 band2 vddc 0
Vpre preset vssc 0
Vvd vd vssc {vdctl}
Ehalf half vssc vd vssc 0.5
Ecp vcp half vcm vssc 1
Ecn vcn vssc vcm half 1

Xbias vddc vssc vddc preset vcm vref0 nbias t0 t1 t2 t3 t4 t5 t6 t7 mr_bias
Xreg vddc vssc vcp vcn vref0 vcm nbias vddc vp vn mr_reg
Xring vddc vssc vp vn band0 band1 band2 ph1 ph2 ph3 mr_ring

* buffer input stand-in
Xload1 vssc vddc ph1 out1 INVx1_ASAP7_75t_R
Xload2 vssc vddc ph1 out2 INVx1_ASAP7_75t_R

* crossing level and timing read back by the control block, measurements only
Bmid mid 0 v='(v(vp)+v(vn))/2'
Vhz hz 0 {ripple_hz}
Vt1 t1 0 {t1}
Vt2 t2 0 {t2}
Vts ts 0 {tsettle}

.options method=trap
.tran {tmax} {tend} 0 {tmax} uic

.control
run
let hz = v(hz)[0]
let ts = v(ts)[0]
let tstart = vector(2)
let tstart[0] = v(t1)[0]
let tstart[1] = v(t2)[0]
let pct = vector(2)*0
let fghz = vector(2)*0

foreach r 0 1
  let t0 = tstart[$r]
  if hz > 0
    * 16 windows of 20 cycles spread over one whole ripple period after settling
    let per = 1/hz
    let fk = vector(16)*0
    let tk = vector(16)*0
    foreach w 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let ta = t0+ts+$w*per/16
      let tb = ta+per/16
      meas tran a{$r}x{$w} when v(ph1)=v(mid) rise=1 from=$&ta to=$&tb
      meas tran b{$r}x{$w} when v(ph1)=v(mid) rise=21 from=$&ta to=$&tb
      let fk[$w] = 20/(b{$r}x{$w}-a{$r}x{$w})
      let tk[$w] = (a{$r}x{$w}+b{$r}x{$w})/2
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
    if vecmin(fk) <= 0
      echo "ripple bench: a measurement window found no 20 cycles"
      quit 1
    end
    let fc = (y0*(ss*cc-sc*sc)-s1*(ys*cc-sc*yc)+c1*(ys*sc-ss*yc))/det
    let fa = (n*(ys*cc-sc*yc)-y0*(s1*cc-sc*c1)+c1*(s1*yc-ys*c1))/det
    let fb = (n*(ss*yc-ys*sc)-s1*(s1*yc-ys*c1)+y0*(s1*sc-ss*c1))/det
    let pct[$r] = 100*sqrt(fa*fa+fb*fb)/fc
    let fghz[$r] = fc/1e9
  end
  if hz = 0
    * 1% step: 20 cycles just before it against 20 cycles after settling
    let ta = t0-6n
    let tb = t0+ts
    meas tran a{$r}x0 when v(ph1)=v(mid) rise=1 from=$&ta to=$&t0
    meas tran b{$r}x0 when v(ph1)=v(mid) rise=21 from=$&ta to=$&t0
    meas tran a{$r}x1 when v(ph1)=v(mid) rise=1 from=$&tb
    meas tran b{$r}x1 when v(ph1)=v(mid) rise=21 from=$&tb
    let f0 = 20/(b{$r}x0-a{$r}x0)
    let f1 = 20/(b{$r}x1-a{$r}x1)
    let pct[$r] = 100*abs(f1-f0)/f0
    let fghz[$r] = f0/1e9
  end
end

* A failed measurement leaves a zero frequency, and then no figure is printed.
if vecmin(fghz) <= 0
  echo "ripple bench: a measurement failed"
  quit 1
end

let vdd_pct = pct[0]
let ground_pct = pct[1]
let f_vdd_ghz = fghz[0]
let f_ground_ghz = fghz[1]
* ngspice closes up any control line that holds the word gnd, so it is spelled in two parts.
set g = g
echo "vdd_pct = $&vdd_pct"
echo "{$g}nd_pct = $&ground_pct"
echo "f_vdd_ghz = $&f_vdd_ghz"
echo "f_{$g}nd_ghz = $&f_ground_ghz"
.endc
.end
