* mr_pfd and mr_cp charge bench: static phase error from the net charge per reference cycle

.param tref=3.2n
.param tedge=20p
.param lag=20p
.param bits=0
.param vdiff=0

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vlo lo 0 0

* Reference and feedback, each through a kit inverter pair from a 20 ps edge.
* The fb edges match the reference's at 0.5 and 3.7 ns, and the one at 6.9 ns lags by 20 ps.
Vref refs 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tref/2-tedge} {tref})
Vfb fbs 0 pwl(0 0 0.5n 0 {0.5n+tedge} {vdd} {0.5n+tref/2} {vdd} {0.5n+tref/2+tedge} 0
+ {0.5n+tref} 0 {0.5n+tref+tedge} {vdd} {0.5n+1.5*tref} {vdd} {0.5n+1.5*tref+tedge} 0
+ {0.5n+2*tref+lag} 0 {0.5n+2*tref+lag+tedge} {vdd} {0.5n+2.5*tref+lag} {vdd} {0.5n+2.5*tref+lag+tedge} 0)
Xr1 0 vdd refs refm INVx1_ASAP7_75t_R
Xr2 0 vdd refm ref INVx1_ASAP7_75t_R
Xf1 0 vdd fbs fbm INVx1_ASAP7_75t_R
Xf2 0 vdd fbm fb INVx1_ASAP7_75t_R

Xpfd vdd 0 ref fb up upb dn dnb mr_pfd

* Pump at code 0 or 15, set per case
Vb0 icp0 0 {bits*vdd}
Vb1 icp1 0 {bits*vdd}
Vb2 icp2 0 {bits*vdd}
Vb3 icp3 0 {bits*vdd}
Xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 vcm vdd vcp vcn mr_cp

* Filter with its preset off
Xlf vdd 0 vcp vcn lo lo lo lo t0 t1 t2 t3 t4 t5 t6 t7 mr_lf
Rt8 vdd t7 {1750*rscale}
Rt7 t7 t6 {200*rscale}
Rt6 t6 t5 {200*rscale}
Rt5 t5 t4 {200*rscale}
Rt4 t4 t3 {200*rscale}
Rt3 t3 t2 {200*rscale}
Rt2 t2 t1 {200*rscale}
Rt1 t1 t0 {200*rscale}
Rt0 t0 0 {1750*rscale}

* The floating source holds vd and takes the pump's differential charge. The common mode is
* the pump's own, with two equal 1 uS sources to define it at the operating point.
Vd vcp vcn {vdiff}
Gcp vcp 0 value={1u*((v(vcp)+v(vcn))/2-v(vcm))}
Gcn vcn 0 value={1u*((v(vcp)+v(vcn))/2-v(vcm))}

* At ss_cold the operating point of a case can fail from a guess that suits another vd, or
* from the solution of the case before. Every case is therefore parsed afresh, with the
* outputs and dumps guessed at their own side of vcm.
.nodeset v(vcp)={vdd/2+vdiff/2} v(vcn)={vdd/2-vdiff/2} v(xcp.pbias)={vdd-0.3}
+ v(xcp.dumpp)={vdd/2+vdiff/2} v(xcp.dumpn)={vdd/2-vdiff/2}

.control
shell sh $ROOT/bench/progress.sh
set failed = 0
set spe_list = ( )

foreach code 0 15
  foreach vdiff -0.2 0 0.2
    if $code = 0
      alterparam bits = 0
    else
      alterparam bits = 1
    end
    alterparam vdiff = $vdiff
    reset
    tran 1p 10.1n
    let points = length(time)
    let tend = 0
    if points > 1
      let tend = time[points-1]
    end
    if tend < 10.09e-9
      echo "charge: code $code at vd $vdiff V stopped at $&tend s"
      set failed = 1
    end

    * Net charge at equal edges, and its change for the 20 ps lag, one reference cycle each
    meas tran qeq_$code integ i(vd) from=3.6n to=6.8n
    meas tran qlag_$code integ i(vd) from=6.8n to=10.0n
    let gain = (qlag_$code - qeq_$code)/20e-12
    if gain < 1e-6
      echo "charge: code $code at vd $vdiff V gives a gain of $&gain A"
      set failed = 1
    else
      let spe = -qeq_$code/gain*1e12
      let qfc = qeq_$code*1e15
      let gua = gain*1e6
      echo "charge: code $code, vd $vdiff V, net charge $&qfc fC, gain $&gua uA, phase error $&spe ps"
      set spe_list = ( $spe_list $&spe )
    end
    destroy all
  end
end

* Figures, printed only when all six cases ran
let count = 0
foreach value $spe_list
  let count = count + 1
end
if $failed = 0
  if count = 6
    let worst = 0
    foreach value $spe_list
      echo "spe_ps = $value"
      if abs($value) > abs(worst)
        let worst = $value
      end
    end
    echo "spe_worst_ps = $&worst"
  end
end

* run time, for the README's table of CPU minutes
shell sh $ROOT/bench/cputime.sh
.endc

.end
