mr_buf duty cycle, edges, delay, power and input capacitance from 3 to 8 GHz at two ring swings

.param swing=0.45
.param vmid={vdd/2}

* input frequencies, each held for a few periods in one run
.param f1=3.0e9 f2=4.375e9 f3=5.0e9 f4=8.0e9
.param n1=5 n2=4 n3=4 n4=5
.param t1=20p
.param t2={t1+n1/f1}
.param t3={t2+n2/f2}
.param t4={t3+n3/f3}
.param tstop={t4+n4/f4}
.csparam f1={f1} f2={f2} f3={f3} f4={f4}
.csparam t1={t1} t2={t2} t3={t3} t4={t4}
.csparam n1={n1} n2={n2} n3={n3} n4={n4}
.csparam tstop={tstop}

Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Vp vp 0 {vmid+swing/2}
Vn vn 0 {vmid-swing/2}

* ring node stand-in, a symmetric trapezoid between the rails through 500 ohm
* Each source in the chain gives the pulses of one frequency and rests at 0 V outside them.
Vph s0 0 {vmid-swing/2}
Vph1 s1 s0 pulse(0 {swing} {t1} {0.25/f1} {0.25/f1} {0.25/f1} {1/f1} {n1})
Vph2 s2 s1 pulse(0 {swing} {t2} {0.25/f2} {0.25/f2} {0.25/f2} {1/f2} {n2})
Vph3 s3 s2 pulse(0 {swing} {t3} {0.25/f3} {0.25/f3} {0.25/f3} {1/f3} {n3})
Vph4 phsrc s3 pulse(0 {swing} {t4} {0.25/f4} {0.25/f4} {0.25/f4} {1/f4} {n4})
Rph phsrc ph1 500
Cph ph1 node 10f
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
shell sh $ROOT/bench/progress.sh
foreach sw 0.34 0.45
  alterparam swing = $sw
  reset
  tran 1p $&tstop uic
  let vs = v(vdd)[0]
  let half = 0.5*vs
  let low = 0.2*vs
  let high = 0.8*vs
  let mid = (v(vp)[0]+v(vn)[0])/2

  foreach k 1 2 3 4
    let f = f$k
    let per = 1/f
    let tw = t$k + (n$k - 3)*per
    let twn = tw + per/2

    * duty cycle and period of each output, one period ending two periods before the segment ends
    meas tran pr1 when v(clkp)=$&half rise=1 td=$&tw
    meas tran pf1 when v(clkp)=$&half fall=1 td=$&pr1
    meas tran pr2 when v(clkp)=$&half rise=2 td=$&tw
    meas tran nr1 when v(clkn)=$&half rise=1 td=$&twn
    meas tran nf1 when v(clkn)=$&half fall=1 td=$&nr1
    meas tran nr2 when v(clkn)=$&half rise=2 td=$&twn
    let dutyp = 100*(pf1-pr1)/(pr2-pr1)
    let dutyn = 100*(nf1-nr1)/(nr2-nr1)
    let ratiop = (pr2-pr1)*f
    let ration = (nr2-nr1)*f

    * 20 to 80% edges, the slowest of the four
    meas tran pr20 when v(clkp)=$&low rise=1 td=$&tw
    meas tran pr80 when v(clkp)=$&high rise=1 td=$&tw
    meas tran pf80 when v(clkp)=$&high fall=1 td=$&pr1
    meas tran pf20 when v(clkp)=$&low fall=1 td=$&pr1
    meas tran nr20 when v(clkn)=$&low rise=1 td=$&twn
    meas tran nr80 when v(clkn)=$&high rise=1 td=$&twn
    meas tran nf80 when v(clkn)=$&high fall=1 td=$&nr1
    meas tran nf20 when v(clkn)=$&low fall=1 td=$&nr1
    let e1 = pr80-pr20
    let e2 = pf20-pf80
    let e3 = nr80-nr20
    let e4 = nf20-nf80
    compose edges values $&e1 $&e2 $&e3 $&e4
    let edge = 1e12*vecmax(edges)

    let fghz = f/1e9
    echo "$&fghz GHz at $sw V swing: clkp $&dutyp %, clkn $&dutyn %, slowest edge $&edge ps"
    if ($k = 1) | ($k = 4)
      echo "duty_range_pct = $&dutyp"
      echo "duty_range_pct = $&dutyn"
    else
      echo "duty_pct = $&dutyp"
      echo "duty_pct = $&dutyn"
    end
    echo "period_ratio = $&ratiop"
    echo "period_ratio = $&ration"
    echo "edge_ps = $&edge"
  end

  * delay, power and input capacitance at 5 GHz
  let per = 1/f3
  let tw = t3 + (n3 - 3)*per
  meas tran ph1r when v(ph1)=$&mid rise=1 td=$&tw
  meas tran outr when v(clkp)=$&half rise=1 td=$&ph1r
  let delay = 1e12*(outr-ph1r)
  echo "delay_ps = $&delay"

  let tpow = tw + 2*per
  meas tran ibuf avg i(Vbuf) from=$&tw to=$&tpow
  let power = -ibuf*vs*1e6
  echo "power_uw = $&power"

  * charge into ph1 over one rising edge, less what the stand-in node takes
  let qfrom = tw - 10p
  let qto = tw + per/2
  meas tran qin integ i(Vph) from=$&qfrom to=$&qto
  meas tran qnode integ i(Vnode) from=$&qfrom to=$&qto
  meas tran vlow find v(ph1) at=$&qfrom
  meas tran vhigh find v(ph1) at=$&qto
  let cin = 1e15*(-qin-qnode)/(vhigh-vlow)
  echo "cin_ff = $&cin"
end

* run time, for the README's table of CPU minutes
shell sh $ROOT/bench/cputime.sh
.endc
.end
