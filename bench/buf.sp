mr_buf duty cycle, delay, power and input capacitance at 3.3, 4.6875 and 8 GHz

.param fin=4.6875e9 swing=0.45 cnode=10f
.param tper={1/fin} vmid={vdd/2}

Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Vp vp 0 {vmid+swing/2}
Vn vn 0 {vmid-swing/2}

* ring node stand-in, a symmetric trapezoid between the rails through 500 ohm
Vph phsrc 0 pulse({vmid-swing/2} {vmid+swing/2} 20p {0.25*tper} {0.25*tper} {0.25*tper} {tper})
Rph phsrc ph1 500
Cph ph1 node {cnode}
Vnode node 0 0

Xbuf vbuf 0 ph1 vp vn clkp clkn mr_buf

* loads, two INVx4 on each output, and the divider and counter clocks on clkp
Xp1 0 vdd clkp loadp1 INVx4_ASAP7_75t_R
Xp2 0 vdd clkp loadp2 INVx4_ASAP7_75t_R
Xn1 0 vdd clkn loadn1 INVx4_ASAP7_75t_R
Xn2 0 vdd clkn loadn2 INVx4_ASAP7_75t_R
Cwp clkp 0 {0.15f*wire}
Cwn clkn 0 {0.15f*wire}
Vsel0 nsel0 0 {vdd}
Vsel1 nsel1 0 0
Vrstb rstb 0 {vdd}
Vwin win 0 0
Xdiv vdd 0 clkp nsel0 nsel1 rstb fb mr_div
Xfb1 0 vdd fb fbload1 INVx1_ASAP7_75t_R
Xfb2 0 vdd fb fbload2 INVx1_ASAP7_75t_R
Xcnt vdd 0 clkp win rstb cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 mr_cnt

* The dynamic TSPC nodes in the loads leave the operating point without a solution at
* some corners, so every run starts from zero (uic). vmid starts at its final value to
* skip the 0.5 ns of its filter.
.options method=trap
.ic v(xbuf.vmid)={vmid}

.control
foreach f 3.3e9 4.6875e9 8e9
  alterparam fin = $f
  reset
  let tstop = 12/$f
  tran 1p $&tstop uic
  let half = v(vdd)[0]/2
  let mid = (v(vp)[0]+v(vn)[0])/2
  let tfrom = 8/$f

  * duty cycle of each output over one period
  meas tran pr1 when v(clkp)=$&half rise=1 td=$&tfrom
  meas tran pf1 when v(clkp)=$&half fall=1 td=$&pr1
  meas tran pr2 when v(clkp)=$&half rise=2 td=$&tfrom
  meas tran nr1 when v(clkn)=$&half rise=1 td=$&tfrom
  meas tran nf1 when v(clkn)=$&half fall=1 td=$&nr1
  meas tran nr2 when v(clkn)=$&half rise=2 td=$&tfrom
  let duty_pct = 100*(pf1-pr1)/(pr2-pr1)
  let dutyn_pct = 100*(nf1-nr1)/(nr2-nr1)
  echo "duty_pct = $&duty_pct"
  echo "dutyn_pct = $&dutyn_pct"

  if $f = 4.6875e9
    * delay from ph1 crossing the mid-level to clkp crossing vdd/2
    meas tran ph1r when v(ph1)=$&mid rise=1 td=$&tfrom
    meas tran outr when v(clkp)=$&half rise=1 td=$&ph1r
    let delay_ps = 1e12*(outr-ph1r)
    echo "delay_ps = $&delay_ps"

    * supply power over four whole periods
    let tpow = 4/$f
    meas tran ibuf avg i(Vbuf) from=$&tpow to=$&tfrom
    let power_uw = -ibuf*v(vdd)[0]*1e6
    echo "power_uw = $&power_uw"

    * input capacitance, charge into ph1 on a rising edge over its swing, less the stand-in node
    let qfrom = 6/$f+10e-12
    let qto = 6.5/$f+20e-12
    meas tran qin integ i(Vph) from=$&qfrom to=$&qto
    meas tran qnode integ i(Vnode) from=$&qfrom to=$&qto
    meas tran vlow find v(ph1) at=$&qfrom
    meas tran vhigh find v(ph1) at=$&qto
    let cin_ff = 1e15*(-qin-qnode)/(vhigh-vlow)
    echo "cin_ff = $&cin_ff"
  end
end
.endc
.end
