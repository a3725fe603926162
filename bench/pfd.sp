mr_pfd reset pulse at equal edges, up and dn mismatch and power, into the pump and filter

.param tref=3.2n
.param tedge=20p

Vdd vdd 0 {vdd}
Vpfd vpfd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vlo lo 0 0

* Reference and feedback, each through a kit inverter pair from a 20 ps edge
Vref refs 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tref/2-tedge} {tref})
Vfb fbs 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tref/2-tedge} {tref})
Xr1 0 vdd refs refm INVx1_ASAP7_75t_R
Xr2 0 vdd refm ref INVx1_ASAP7_75t_R
Xf1 0 vdd fbs fbm INVx1_ASAP7_75t_R
Xf2 0 vdd fbm fb INVx1_ASAP7_75t_R

Xdut vpfd 0 ref fb up upb dn dnb mr_pfd

* Pump at code 7 and the filter, preset off
Xcp vdd 0 up upb dn dnb vdd vdd vdd lo vcm vdd vcp vcn mr_cp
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

* The floating source holds vd; the common mode is left to the pump, with equal 1 uS sources
* to define it at the start. The charge the pump delivers is judged by the charge bench.
Vd vcp vcn 0
Gcp vcp 0 value={1u*((v(vcp)+v(vcn))/2-v(vcm))}
Gcn vcn 0 value={1u*((v(vcp)+v(vcn))/2-v(vcm))}
.nodeset v(vcp)={vdd/2} v(vcn)={vdd/2}

.tran 1p 7.2n

.control
shell sh $ROOT/bench/progress.sh
run
let vsx = v(vdd)[0]
set vs_s = $&vsx
let vh = vsx/2

* Detector figures at zero phase error, on the third reference edge at 6.9 ns
meas tran up_rise when v(up)=vh rise=1 td=6.6n
meas tran up_fall when v(up)=vh fall=1 td=6.6n
meas tran dn_rise when v(dn)=vh rise=1 td=6.6n
meas tran dn_fall when v(dn)=vh fall=1 td=6.6n
meas tran up_peak max v(up) from=6.6n to=7.2n
meas tran dn_peak max v(dn) from=6.6n to=7.2n
meas tran upb_fall when v(upb)=vh fall=1 td=6.6n
meas tran rst_fall when v(xdut.rst)=vh fall=1 td=6.6n
meas tran rstd_fall when v(xdut.rstd)=vh fall=1 td=6.6n
meas tran ipfd avg i(vpfd) from=3.6n to=6.8n
let up_width = (up_fall - up_rise)*1e12
let dn_width = (dn_fall - dn_rise)*1e12
let narrow = min(up_width, dn_width)
let peak = 100*min(up_peak, dn_peak)/vsx
let mismatch_ps = (up_fall - up_rise - dn_fall + dn_rise)*1e12
let skew_ps = (upb_fall - up_rise)*1e12
let delay_ps = (rstd_fall - rst_fall)*1e12
let power_uw = -ipfd*vsx*1e6
set upw_s = $&up_width
set dnw_s = $&dn_width
set narrow_s = $&narrow
set peak_s = $&peak
set mismatch_s = $&mismatch_ps
set skew_s = $&skew_ps
set delay_s = $&delay_ps
set power_s = $&power_uw

echo "up_pulse_ps = $upw_s"
echo "dn_pulse_ps = $dnw_s"
echo "pulse_ps = $narrow_s"
echo "pulse_peak_pct = $peak_s"
echo "mismatch_ps = $mismatch_s"
echo "skew_ps = $skew_s"
echo "delay_ps = $delay_s"
echo "power_uw = $power_s"

* run time, for the README's table of CPU minutes
shell sh $ROOT/bench/cputime.sh
.endc

.end
