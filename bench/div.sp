mr_div ratio, clk-to-fb delay and recovery from two runs of ones

.param fclk=4.6875e9
.param tper={1/fclk}

* Recovery runs hold the ratio from the start with rstb high. They start from the state that
* takes longest to reach the steady sequence at each ratio, q1 first (the divider test checks
* these against the feedback equation).
.param recovery=0
.param ratio=14
.param start14=10000100 start15=10000110 start16=10000010
.param start={recovery ? (ratio == 14 ? start14 : (ratio == 15 ? start15 : start16)) : 0}

Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}

* clock through a kit inverter pair, as from mr_buf
Vclk clksrc 0 pulse(0 {vdd} 20p 15p 15p {0.5*tper-15p} {tper})
Xck1 0 vdd clksrc clkb INVx2_ASAP7_75t_R
Xck2 0 vdd clkb clk INVx4_ASAP7_75t_R

* controls through kit inverters, changed half a cycle away from the clock edges
* Reset is released at 12.5 cycles. The first fb edge follows two cycles later, the ratio
* moves from 14 to 15 and then to 16 just after the second and third fb edges.
.param rstlevel={recovery ? 0 : vdd}
.param sel0level={ratio == 15 ? 0 : vdd}
.param sel1level={ratio == 16 ? 0 : vdd}
.param t15={recovery ? 1 : 30.5*tper}
.param t16={recovery ? 2 : 45.5*tper}
Vrst rstsrc 0 pwl(0 {rstlevel} {12.5*tper} {rstlevel} {12.5*tper+10p} 0)
Xrst 0 vdd rstsrc rstb INVx1_ASAP7_75t_R
Vsel0 sel0src 0 pwl(0 {sel0level} {t15} {sel0level} {t15+10p} 0 {t16} 0 {t16+10p} {vdd})
Xsel0 0 vdd sel0src nsel0 INVx1_ASAP7_75t_R
Vsel1 sel1src 0 pwl(0 {sel1level} {t16} {sel1level} {t16+10p} 0)
Xsel1 0 vdd sel1src nsel1 INVx1_ASAP7_75t_R

Xdiv vdiv 0 clk nsel0 nsel1 rstb fb mr_div

* PFD input load
Xfb1 0 vdd fb fbload1 INVx1_ASAP7_75t_R
Xfb2 0 vdd fb fbload2 INVx1_ASAP7_75t_R
Cfb fb 0 {0.15f*wire}

* start state, clock low
* Every flop node that can float is held at the operating point. Left free, these nodes have
* no operating point at some corners, and with uic the kit's device charges pull the nodes
* away from their set values within the first femtosecond. Stage 1 of the first flop follows
* d1 in the operating point.
.param b1={floor(start/1e7)-10*floor(start/1e8)}
.param b2={floor(start/1e6)-10*floor(start/1e7)}
.param b3={floor(start/1e5)-10*floor(start/1e6)}
.param b4={floor(start/1e4)-10*floor(start/1e5)}
.param b5={floor(start/1e3)-10*floor(start/1e4)}
.param b6={floor(start/1e2)-10*floor(start/1e3)}
.param b7={floor(start/1e1)-10*floor(start/1e2)}
.param b8={start-10*floor(start/1e1)}
.ic v(xdiv.x1.y)={vdd} v(xdiv.x1.n2)=0 v(xdiv.x1.qb)={vdd*(1-b1)} v(xdiv.q1)={vdd*b1} v(xdiv.x1.n3)=0
.ic v(xdiv.x2.n1)={vdd*(1-b1)} v(xdiv.x2.x)={vdd*(1-b1)} v(xdiv.x2.y)={vdd} v(xdiv.x2.n2)={vdd*(1-b1)}
+ v(xdiv.x2.qb)={vdd*(1-b2)} v(xdiv.q2)={vdd*b2} v(xdiv.x2.n3)=0
.ic v(xdiv.x3.n1)={vdd*(1-b2)} v(xdiv.x3.x)={vdd*(1-b2)} v(xdiv.x3.y)={vdd} v(xdiv.x3.n2)={vdd*(1-b2)}
+ v(xdiv.x3.qb)={vdd*(1-b3)} v(xdiv.q3)={vdd*b3} v(xdiv.x3.n3)=0
.ic v(xdiv.x4.n1)={vdd*(1-b3)} v(xdiv.x4.x)={vdd*(1-b3)} v(xdiv.x4.y)={vdd} v(xdiv.x4.n2)={vdd*(1-b3)}
+ v(xdiv.x4.qb)={vdd*(1-b4)} v(xdiv.q4)={vdd*b4} v(xdiv.x4.n3)=0
.ic v(xdiv.x5.n1)={vdd*(1-b4)} v(xdiv.x5.x)={vdd*(1-b4)} v(xdiv.x5.y)={vdd} v(xdiv.x5.n2)={vdd*(1-b4)}
+ v(xdiv.x5.qb)={vdd*(1-b5)} v(xdiv.q5)={vdd*b5} v(xdiv.x5.n3)=0
.ic v(xdiv.x6.n1)={vdd*(1-b5)} v(xdiv.x6.x)={vdd*(1-b5)} v(xdiv.x6.y)={vdd} v(xdiv.x6.n2)={vdd*(1-b5)}
+ v(xdiv.x6.qb)={vdd*(1-b6)} v(xdiv.q6)={vdd*b6} v(xdiv.x6.n3)=0
.ic v(xdiv.x7.n1)={vdd*(1-b6)} v(xdiv.x7.x)={vdd*(1-b6)} v(xdiv.x7.y)={vdd} v(xdiv.x7.n2)={vdd*(1-b6)}
+ v(xdiv.x7.qb)={vdd*(1-b7)} v(xdiv.q7)={vdd*b7} v(xdiv.x7.n3)=0
.ic v(xdiv.x8.n1)={vdd*(1-b7)} v(xdiv.x8.x)={vdd*(1-b7)} v(xdiv.x8.y)={vdd} v(xdiv.x8.n2)={vdd*(1-b7)}
+ v(xdiv.x8.qb)={vdd*(1-b8)} v(xdiv.q8)={vdd*b8} v(xdiv.x8.n3)=0
.ic v(xdiv.x9.n1)={vdd*(1-b1)} v(xdiv.x9.x)={vdd*(1-b1)} v(xdiv.x9.y)={vdd} v(xdiv.x9.n2)={vdd*(1-b1)}
+ v(xdiv.x9.qb)={vdd*(1-b2)} v(fb)={vdd*b2} v(xdiv.x9.n3)=0

.options method=trap

.control
shell sh $ROOT/bench/progress.sh
* ratio sweep after reset
foreach f 12.5e9 4.6875e9 3e9
  alterparam fclk = $f
  reset
  let tstop = 62/$f
  tran 1p $&tstop
  let half = v(vdd)[0]/2
  let tref = 12.5/$f
  meas tran tc1 when v(clk)=$&half rise=10
  meas tran tc2 when v(clk)=$&half rise=50
  meas tran e1 when v(fb)=$&half rise=1 td=$&tref
  meas tran e2 when v(fb)=$&half rise=2 td=$&tref
  meas tran e3 when v(fb)=$&half rise=3 td=$&tref
  meas tran e4 when v(fb)=$&half rise=4 td=$&tref
  let period = (tc2-tc1)/40
  let ratio14 = (e2-e1)/period
  let ratio15 = (e3-e2)/period
  let ratio16 = (e4-e3)/period
  let ratio_error = max(abs(ratio14-14), max(abs(ratio15-15), abs(ratio16-16)))
  echo "ratio14 = $&ratio14"
  echo "ratio15 = $&ratio15"
  echo "ratio16 = $&ratio16"
  echo "ratio_error = $&ratio_error"
  if $f = 4.6875e9
    * each fb edge against the clk edge that launched it, the first clk edge within a period before it
    let from2 = e2-period
    let from3 = e3-period
    let from4 = e4-period
    meas tran c2 when v(clk)=$&half rise=1 td=$&from2
    meas tran c3 when v(clk)=$&half rise=1 td=$&from3
    meas tran c4 when v(clk)=$&half rise=1 td=$&from4
    let delay14_ps = 1e12*(e2-c2)
    let delay15_ps = 1e12*(e3-c3)
    let delay16_ps = 1e12*(e4-c4)
    echo "delay_ps = $&delay15_ps"
    echo "delay14_ps = $&delay14_ps"
    echo "delay15_ps = $&delay15_ps"
    echo "delay16_ps = $&delay16_ps"
    let tfrom = 14/$f
    meas tran idiv avg i(Vdiv) from=$&tfrom to=$&tstop
    let power_uw = -idiv*v(vdd)[0]*1e6
    echo "power_uw = $&power_uw"
  end
end

* recovery at the highest clock
* The state after k clock edges is read from q1 to q8 just before edge k+1. The divider has
* recovered at the first k from which the state repeats every ratio clocks, with one rising
* edge of q1 in each repeat. The run is long enough to see three fb edges after clock 17.
* The period comes from edges 2 to 42, because the first edge leaves the operating point
* and comes up to 2 ps late.
alterparam fclk = 12.5e9
alterparam recovery = 1
foreach r 14 15 16
  alterparam ratio = $r
  reset
  let tstop = 20p + (3*$r + 22)/12.5e9
  tran 1p $&tstop
  let clocks = 3*$r + 20
  let half = v(vdd)[0]/2
  meas tran t1 when v(clk)=$&half rise=1
  meas tran t2 when v(clk)=$&half rise=2
  meas tran t42 when v(clk)=$&half rise=42
  let period = (t42-t2)/40

  * state samples
  let word = vector(clocks)
  let unclean = 0
  let k = 0
  while k < clocks
    let at = t2 + (k-1.1)*period
    if k eq 0
      let at = t1 - 0.1*period
    end
    let index = floor(length(time) - mean(time ge at)*length(time) + 0.5)
    let word[k] = 0
    let weight = 128
    foreach bit 1 2 3 4 5 6 7 8
      let level = v(xdiv.q$bit)[index]/v(vdd)[0]
      if level gt 0.2 and level lt 0.8
        let unclean = unclean + 1
      end
      let word[k] = word[k] + weight*(level gt 0.5)
      let weight = weight/2
    end
    let k = k + 1
  end

  * first clock of the repeating sequence
  let last = -1
  let j = 0
  while j < clocks - $r
    if word[j] ne word[j+$r]
      let last = j
    end
    let j = j + 1
  end
  let clocks_to_steady = last + 1
  let qone = word ge 128
  let rises = 0
  let j = clocks - $r
  while j < clocks
    if qone[j] gt qone[j-1]
      let rises = rises + 1
    end
    let j = j + 1
  end

  * fb period after clock 17
  let from17 = t2 + 15*period
  meas tran f1 when v(fb)=$&half rise=1 td=$&from17
  meas tran f2 when v(fb)=$&half rise=2 td=$&from17
  meas tran f3 when v(fb)=$&half rise=3 td=$&from17
  let gap1 = (f2-f1)/period
  let gap2 = (f3-f2)/period
  let ratio_error = max(abs(gap1-$r), abs(gap2-$r))
  echo "fb periods from clock 17 at $r: $&gap1 $&gap2"
  echo "ratio_error = $&ratio_error"
  if unclean eq 0 and rises eq 1 and clocks_to_steady le clocks - 2*$r
    echo "recovery$r = $&clocks_to_steady"
  else
    echo "no steady sequence at $r: $&unclean unclean samples, $&rises q1 edges in the last $r clocks"
  end
end

* run time, for the README's table of CPU minutes
shell sh $ROOT/bench/cputime.sh
.endc
.end
