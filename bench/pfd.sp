* mr_pfd testbench: reset pulse width, up/dn mismatch and power in lock

.param tref=3.2n
.param tedge=20p

Vdd vdd 0 {vdd}
Vpfd vpfd 0 {vdd}

* Reference and feedback drivers, each a kit inverter pair from a 20 ps edge
Vref refs 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tref/2-tedge} {tref})
Vfb fbs 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tref/2-tedge} {tref})
Xr1 0 vdd refs refm INVx1_ASAP7_75t_R
Xr2 0 vdd refm ref INVx1_ASAP7_75t_R
Xf1 0 vdd fbs fbm INVx1_ASAP7_75t_R
Xf2 0 vdd fbm fb INVx1_ASAP7_75t_R

Xdut vpfd 0 ref fb up upb dn dnb mr_pfd

* Pump switch gates as load
Xlu1 0 vdd up lu1 INVx1_ASAP7_75t_R
Xlu2 0 vdd upb lu2 INVx1_ASAP7_75t_R
Xld1 0 vdd dn ld1 INVx1_ASAP7_75t_R
Xld2 0 vdd dnb ld2 INVx1_ASAP7_75t_R

.tran 1p 11.5n

* Measured on the fourth reference edge, at 10.1 ns
.meas tran up_rise when v(up)='vdd/2' rise=1 td=9.8n
.meas tran up_fall when v(up)='vdd/2' fall=1 td=9.8n
.meas tran dn_rise when v(dn)='vdd/2' rise=1 td=9.8n
.meas tran dn_fall when v(dn)='vdd/2' fall=1 td=9.8n
.meas tran upb_fall when v(upb)='vdd/2' fall=1 td=9.8n
.meas tran rst_fall when v(xdut.rst)='vdd/2' fall=1 td=9.8n
.meas tran rstd_fall when v(xdut.rstd)='vdd/2' fall=1 td=9.8n
.meas tran delay_ps param='(rstd_fall-rst_fall)*1e12'
.meas tran ipfd avg i(vpfd) from=6.8n to=10.0n
.meas tran reset_ps param='(up_fall-up_rise)*1e12'
.meas tran mismatch_ps param='(up_fall-up_rise-dn_fall+dn_rise)*1e12'
.meas tran skew_ps param='(upb_fall-up_rise)*1e12'
.meas tran power_uw param='-ipfd*vdd*1e6'

.end
