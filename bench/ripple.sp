mr_reg with mr_ring, mr_bias and mr_buf under 1% ripple on VDD, then on ground

.param ripple_hz=1e7
.param rail=0 band=4 vdctl=-0.06 tmax=2.5p
.param tstart=14n tsettle=20n
.param period={ripple_hz > 0 ? 1/ripple_hz : 0}
.param tend={tstart+tsettle+period+6n}
.param amp={0.01*vdd}
.param sinamp={ripple_hz > 0 ? amp : 0} stepamp={ripple_hz > 0 ? 0 : amp}

* supply and ground, the chip between vddc and vssc
* rail 0 puts the ripple on VDD, rail 1 on ground. Zero ripple_hz gives a 1% step.
Vdd vddc vr1 {vdd}
Vsin1 vr1 vr2 sin(0 {(1-rail)*sinamp} {max(ripple_hz,1)} {tstart})
Vstp1 vr2 0 pwl(0 0 {tstart} 0 {tstart+0.2n} {(1-rail)*stepamp})
Vsin2 vssc vr3 sin(0 {rail*sinamp} {max(ripple_hz,1)} {tstart})
Vstp2 vr3 0 pwl(0 0 {tstart} 0 {tstart+0.2n} {rail*stepamp})

* band 4 at vd = -0.06 V runs near 4.69 GHz at tt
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
Xbuf vddc vssc ph1 vp vn clkp clkn mr_buf

* buffer loads
Xp1 vssc vddc clkp loadp1 INVx4_ASAP7_75t_R
Xp2 vssc vddc clkp loadp2 INVx4_ASAP7_75t_R
Xn1 vssc vddc clkn loadn1 INVx4_ASAP7_75t_R
Xn2 vssc vddc clkn loadn2 INVx4_ASAP7_75t_R
Cwp clkp vssc {0.15f*wire}
Cwn clkn vssc {0.15f*wire}

* crossing level and timing read back by the control block, measurements only
Bmid mid 0 v='(v(vp)+v(vn))/2'
Vhz hz 0 {ripple_hz}
Vt0 t0 0 {tstart}
Vts ts 0 {tsettle}

* Pinning one ring node near mid-swing for the operating point breaks the ring's loop, where
* Newton often fails, and the small offset starts the oscillation. The node sets steer it past
* the reference's start-up states.
.ic v(ph1)=0.3
.nodeset v(vref0)=0.456 v(nbias)=0.29 v(vcm)=0.35 v(vp)=0.555 v(vn)=0.1
.options method=trap
.tran {tmax} {tend} 0 {tmax}

.control
foreach r 0 1
  alterparam rail = $r
  reset
  run
  let hz = v(hz)[0]
  let t0 = v(t0)[0]
  let ts = v(ts)[0]

  if hz > 0
    * 16 windows of 20 cycles spread over one whole ripple period after settling
    let per = 1/hz
    let fk = vector(16)*0
    let tk = vector(16)*0
    foreach w 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let ta = t0+ts+$w*per/16
      let tb = ta+per/16
      meas tran a{$r}x$w when v(ph1)=v(mid) rise=1 from=$&ta to=$&tb
      meas tran b{$r}x$w when v(ph1)=v(mid) rise=21 from=$&ta to=$&tb
      let fk[$w] = 20/(b{$r}x$w-a{$r}x$w)
      let tk[$w] = (a{$r}x$w+b{$r}x$w)/2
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
  else
    * 1% step: 20 cycles just before it against 20 cycles after settling
    let ta = t0-6n
    let tb = t0+ts
    meas tran a{$r}x0 when v(ph1)=v(mid) rise=1 from=$&ta to=$&t0
    meas tran b{$r}x0 when v(ph1)=v(mid) rise=21 from=$&ta to=$&t0
    meas tran a{$r}x1 when v(ph1)=v(mid) rise=1 from=$&tb
    meas tran b{$r}x1 when v(ph1)=v(mid) rise=21 from=$&tb
    let f0 = 20/(b{$r}x0-a{$r}x0)
    let f1 = 20/(b{$r}x1-a{$r}x1)
    let pct = 100*abs(f1-f0)/f0
    let fghz = f0/1e9
  end

  if $r = 0
    echo "vdd_pct = $&pct"
    echo "f_vdd_ghz = $&fghz"
  else
    echo "gnd_pct = $&pct"
    echo "f_gnd_ghz = $&fghz"
  end
end
.endc
.end
