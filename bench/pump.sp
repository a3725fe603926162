* mr_cp testbench: current per code, up/dn mismatch, common-mode error and step, power

Vdd vdd 0 {vdd}
Vpump vddp 0 {vdd}
Vcm vcm 0 dc {vdd/2} pulse({vdd/2} {vdd/2+10m} 20n 1n 1n 1u 2u)

* up, upb, dn and dnb through kit inverters, set per step below
Vsu su 0 0
Vsub sub 0 {vdd}
Vsd sd 0 {vdd}
Vsdb sdb 0 0
Xu 0 vdd su up INVx1_ASAP7_75t_R
Xub 0 vdd sub upb INVx1_ASAP7_75t_R
Xd 0 vdd sd dn INVx1_ASAP7_75t_R
Xdb 0 vdd sdb dnb INVx1_ASAP7_75t_R

* Code and enable
Vb0 icp0 0 {vdd}
Vb1 icp1 0 {vdd}
Vb2 icp2 0 {vdd}
Vb3 icp3 0 0
Ven en 0 {vdd}

Xdut vddp 0 up upb dn dnb icp0 icp1 icp2 icp3 vcm en vcp vcn mr_cp

* Filter load with its preset off, taps from an ideal ladder
Xlf vdd 0 vcp vcn 0 0 0 0 t0 t1 t2 t3 t4 t5 t6 t7 mr_lf
Rt8 vdd t7 {1750*rscale}
Rt7 t7 t6 {200*rscale}
Rt6 t6 t5 {200*rscale}
Rt5 t5 t4 {200*rscale}
Rt4 t4 t3 {200*rscale}
Rt3 t3 t2 {200*rscale}
Rt2 t2 t1 {200*rscale}
Rt1 t1 t0 {200*rscale}
Rt0 t0 0 {1750*rscale}

* The differential voltage is held by a floating source, which carries the pump's differential
* current. The common mode floats and is set by the pump's own loop. The two equal 1 uS sources
* only define it while the pump is idle and add no differential current.
Vd vcp vcn 0
Gcp vcp 0 value={1u*((v(vcp)+v(vcn))/2-v(vcm))}
Gcn vcn 0 value={1u*((v(vcp)+v(vcn))/2-v(vcm))}
* A one-sided state drives the dump nodes towards the rails, and at ss_cold the next operating
* point can then fail, so the node set starts each one with the dumps at mid-rail.
.nodeset v(vcp)={vdd/2} v(vcn)={vdd/2} v(xdut.pbias)={vdd-0.3} v(xdut.dumpp)={vdd/2} v(xdut.dumpn)={vdd/2}

.control
shell sh $ROOT/bench/progress.sh
* Loop state lives in the const plot, which every later plot can see.
op
let vsx = v(vdd)
set vs_s = $&vsx
setplot const
let vs = $vs_s
let k = 0

* Current per code, up only, vd = 0
set cur = ( )
set cms = ( )
while k < 16
  let b0 = (k - 2*floor(k/2))*vs
  let b1 = (floor(k/2) - 2*floor(k/4))*vs
  let b2 = (floor(k/4) - 2*floor(k/8))*vs
  let b3 = floor(k/8)*vs
  alter vb0 = $&b0
  alter vb1 = $&b1
  alter vb2 = $&b2
  alter vb3 = $&b3
  op
  let ic = i(vd)
  let cmv = abs((v(vcp)+v(vcn))/2-v(vcm))*1e3
  set cur = ( $cur $&ic )
  set cms = ( $cms $&cmv )
  setplot const
  let k = k + 1
end

* Up and down currents at codes 0, 7 and 15 over the control range, then both on
* The lists hold magnitudes only, because compose would read a minus sign as a subtraction.
set iup = ( )
set idn = ( )
set cmud = ( )
foreach code 0 7 15
  setplot const
  let k = $code
  let b0 = (k - 2*floor(k/2))*vs
  let b1 = (floor(k/2) - 2*floor(k/4))*vs
  let b2 = (floor(k/4) - 2*floor(k/8))*vs
  let b3 = floor(k/8)*vs
  alter vb0 = $&b0
  alter vb1 = $&b1
  alter vb2 = $&b2
  alter vb3 = $&b3
  foreach vdiff -0.2 0 0.2
    alter vd = $vdiff
    alter vsu = 0
    alter vsub = $vs_s
    alter vsd = $vs_s
    alter vsdb = 0
    op
    let iu = i(vd)
    let cmv = abs((v(vcp)+v(vcn))/2-v(vcm))*1e3
    set iup = ( $iup $&iu )
    set cmud = ( $cmud $&cmv )
    alter vsu = $vs_s
    alter vsub = 0
    alter vsd = 0
    alter vsdb = $vs_s
    op
    let id = -i(vd)
    let cmv = abs((v(vcp)+v(vcn))/2-v(vcm))*1e3
    set idn = ( $idn $&id )
    set cmud = ( $cmud $&cmv )
    alter vsu = 0
    alter vsub = $vs_s
    op
    let cmv = abs((v(vcp)+v(vcn))/2-v(vcm))*1e3
    set cmud = ( $cmud $&cmv )
  end
end

* Idle differential leakage at code 0
alter vb0 = 0
alter vb1 = 0
alter vb2 = 0
alter vb3 = 0
alter vsu = $vs_s
alter vsub = 0
alter vsd = $vs_s
alter vsdb = 0
alter vd = 0.2
op
let lk = abs(i(vd))*1e9
set lk1_s = $&lk
alter vd = -0.2
op
let lk = abs(i(vd))*1e9
set lk2_s = $&lk

* Supply power at codes 15 and 7, pump idle; the sources are steered, so every state draws the same
alter vb0 = $vs_s
alter vb1 = $vs_s
alter vb2 = $vs_s
alter vb3 = $vs_s
alter vd = 0
op
let p = -i(vpump)*v(vddp)*1e6
set p15_s = $&p
alter vb3 = 0
op
let p = -i(vpump)*v(vddp)*1e6
set p7_s = $&p

* Common-mode step of 10 mV on vcm at code 15, up and dn both on, where the loop gain is highest
alter vsu = 0
alter vsub = $vs_s
alter vsd = 0
alter vsdb = $vs_s
alter vb3 = $vs_s
set cmstep_s = 0
tran 1n 420n
let points = length(time)
let tend = 0
if points > 1
  let tend = time[points-1]
end
if tend > 419e-9
  let cmo = (v(vcp)+v(vcn))/2
  meas tran cm_before find cmo at=19n
  meas tran cm_after find cmo at=419n
  meas tran cm_peak max cmo from=20n to=419n
  let cm_rise = cm_after - cm_before
  if cm_rise > 5e-3
    let overshoot = 100*(cm_peak - cm_after)/cm_rise
    set cmstep_s = 1
    set overshoot_s = $&overshoot
  else
    echo "common-mode step: the output moved $&cm_rise V for a 10 mV step"
  end
else
  echo "common-mode step: the transient stopped at $&tend s"
end
alter vsd = $vs_s
alter vsdb = 0
setplot const

* Disabled, up only
alter ven = 0
alter vsu = 0
alter vsub = $vs_s
op
let ioff = abs(i(vd))*1e6
let poff = -i(vpump)*v(vddp)*1e6
set ioff_s = $&ioff
set poff_s = $&poff

* Figures
setplot new
compose icp values $cur
compose cmcode values $cms
compose iu values $iup
compose id values $idn
compose cmall values $cmud
let icp_ua = icp*1e6
let step = (icp[1,15]/icp[0,14] - 1)*100
let ratio = icp[15]/icp[0]
let step_max_pct = vecmax(step)
let step_min_pct = vecmin(step)
let mm = 200*(iu - id)/(iu + id)
let mismatch_pct = mm[0]
let j = 1
while j < length(mm)
  if abs(mm[j]) > abs(mismatch_pct)
    let mismatch_pct = mm[j]
  end
  let j = j + 1
end
let cm_error_mv = vecmax(abs(cmall))
if vecmax(abs(cmcode)) > cm_error_mv
  let cm_error_mv = vecmax(abs(cmcode))
end
let leak_na = $lk1_s
if $lk2_s > leak_na
  let leak_na = $lk2_s
end
let j = 0
while j < 16
  let v = icp_ua[j]
  set n = $&j
  echo "icp{$n}_ua = $&v"
  let j = j + 1
end
echo "ratio = $&ratio"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "mismatch_pct = $&mismatch_pct"
echo "cm_error_mv = $&cm_error_mv"
if $cmstep_s = 1
  echo "cm_overshoot_pct = $overshoot_s"
end
echo "leak_na = $&leak_na"
echo "power_uw = $p15_s"
echo "power_code7_uw = $p7_s"
echo "off_ua = $ioff_s"
echo "off_power_uw = $poff_s"

* run time, for the README's table of CPU minutes
shell sh $ROOT/bench/cputime.sh
.endc

.end
