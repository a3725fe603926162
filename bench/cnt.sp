mr_cnt window count through all ten bits, reset and idle power at 12.5 and 3 GHz

.param fclk=12.5e9 cycles=46 startreset=0
.param tper={1/fclk}
.param twin={10.5*tper} tend={twin+cycles*tper}
.param tstop={tend+15*tper}
.param rstlevel={startreset ? 0 : vdd}

Vdd vdd 0 {vdd}
Vcnt vcnt 0 {vdd}

* clock through a kit inverter pair, as from mr_buf
Vclk clksrc 0 pulse(0 {vdd} 20p 15p 15p {0.5*tper-15p} {tper})
Xck1 0 vdd clksrc clkb INVx2_ASAP7_75t_R
Xck2 0 vdd clkb clk INVx4_ASAP7_75t_R

* controls through kit inverters, half a cycle away from the clock edges
* The window is open for exactly 'cycles' clock periods. rstb is pulsed low after the count
* to show that it clears it, and with startreset it is also held low for the first 6.5 cycles.
Vrst rstsrc 0 pwl(0 {vdd-rstlevel} {6.5*tper} {vdd-rstlevel} {6.5*tper+10p} 0 {tend+10*tper} 0
+ {tend+10*tper+10p} {vdd} {tend+12*tper} {vdd} {tend+12*tper+10p} 0)
Xrst 0 vdd rstsrc rstb INVx1_ASAP7_75t_R
Vwin winsrc 0 pwl(0 {vdd} {twin} {vdd} {twin+10p} 0 {tend} 0 {tend+10p} {vdd})
Xwin 0 vdd winsrc win INVx1_ASAP7_75t_R

Xcnt vcnt 0 clk win rstb cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 mr_cnt

* logic input loads
Xl0 0 vdd cnt0 l0 INVx1_ASAP7_75t_R
Xl1 0 vdd cnt1 l1 INVx1_ASAP7_75t_R
Xl2 0 vdd cnt2 l2 INVx1_ASAP7_75t_R
Xl3 0 vdd cnt3 l3 INVx1_ASAP7_75t_R
Xl4 0 vdd cnt4 l4 INVx1_ASAP7_75t_R
Xl5 0 vdd cnt5 l5 INVx1_ASAP7_75t_R
Xl6 0 vdd cnt6 l6 INVx1_ASAP7_75t_R
Xl7 0 vdd cnt7 l7 INVx1_ASAP7_75t_R
Xl8 0 vdd cnt8 l8 INVx1_ASAP7_75t_R
Xl9 0 vdd cnt9 l9 INVx1_ASAP7_75t_R
Cl0 cnt0 0 {0.15f*wire}
Cl1 cnt1 0 {0.15f*wire}
Cl2 cnt2 0 {0.15f*wire}
Cl3 cnt3 0 {0.15f*wire}
Cl4 cnt4 0 {0.15f*wire}
Cl5 cnt5 0 {0.15f*wire}
Cl6 cnt6 0 {0.15f*wire}
Cl7 cnt7 0 {0.15f*wire}
Cl8 cnt8 0 {0.15f*wire}
Cl9 cnt9 0 {0.15f*wire}

* The dynamic TSPC nodes leave the operating point without a solution at some corners,
* so every run starts from zero (uic). The toggle flops start from the count 1012, so that
* the window carries through all ten bits unless the start-up reset clears it. Each stage
* holds q and sb, and its master holds m and mb the way round that its clock level gives.
.options method=trap
.ic v(rstb)={vdd} v(xcnt.rst)=0
.ic v(cnt0)=0 v(xcnt.c1)={vdd} v(xcnt.x10.cb)={vdd} v(xcnt.x10.mb)=0 v(xcnt.x10.m)={vdd}
.ic v(cnt1)=0 v(xcnt.c2)={vdd} v(xcnt.x11.cb)=0 v(xcnt.x11.m)=0 v(xcnt.x11.mb)={vdd}
.ic v(cnt2)={vdd} v(xcnt.c3)=0 v(xcnt.x12.cb)=0 v(xcnt.x12.m)={vdd} v(xcnt.x12.mb)=0
.ic v(cnt3)=0 v(xcnt.c4)={vdd} v(xcnt.x13.cb)={vdd} v(xcnt.x13.mb)=0 v(xcnt.x13.m)={vdd}
.ic v(cnt4)={vdd} v(xcnt.c5)=0 v(xcnt.x14.cb)=0 v(xcnt.x14.m)={vdd} v(xcnt.x14.mb)=0
.ic v(cnt5)={vdd} v(xcnt.c6)=0 v(xcnt.x15.cb)={vdd} v(xcnt.x15.mb)={vdd} v(xcnt.x15.m)=0
.ic v(cnt6)={vdd} v(xcnt.c7)=0 v(xcnt.x16.cb)={vdd} v(xcnt.x16.mb)={vdd} v(xcnt.x16.m)=0
.ic v(cnt7)={vdd} v(xcnt.c8)=0 v(xcnt.x17.cb)={vdd} v(xcnt.x17.mb)={vdd} v(xcnt.x17.m)=0
.ic v(cnt8)={vdd} v(xcnt.c9)=0 v(xcnt.x18.cb)={vdd} v(xcnt.x18.mb)={vdd} v(xcnt.x18.m)=0
.ic v(cnt9)={vdd} v(xcnt.c10)=0 v(xcnt.x19.cb)={vdd} v(xcnt.x19.mb)={vdd} v(xcnt.x19.m)=0

.control
shell sh $ROOT/bench/progress.sh
foreach run 1 2
  if $run = 1
    let f = 12.5e9
    let cycles = 46
    let startreset = 0
  else
    let f = 3e9
    let cycles = 16
    let startreset = 1
  end
  alterparam fclk = $&f
  alterparam cycles = $&cycles
  alterparam startreset = $&startreset
  reset
  let twin = 10.5/f
  let tend = twin + cycles/f
  let tstop = tend + 15/f
  tran 1p $&tstop uic
  let vs = v(vdd)[0]

  * count before and after the window, and after the reset pulse
  let tbefore = twin - 1/f
  let tafter = tend + 8/f
  let tclear = tend + 14/f
  let before = 0
  let after = 0
  let cleared = 0
  let unsettled = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9
    meas tran level0 find v(cnt$bit) at=$&tbefore
    meas tran level1 find v(cnt$bit) at=$&tafter
    meas tran level2 find v(cnt$bit) at=$&tclear
    let before = before + weight*(level0 gt 0.5*vs)
    let after = after + weight*(level1 gt 0.5*vs)
    let cleared = cleared + weight*(level2 gt 0.5*vs)
    let unsettled = unsettled + (abs(level0 - 0.5*vs) lt 0.4*vs) + (abs(level1 - 0.5*vs) lt 0.4*vs) + (abs(level2 - 0.5*vs) lt 0.4*vs)
    let weight = 2*weight
  end
  let counted = after - before + 1024*(after lt before)
  let count_error = counted - cycles/2
  let fghz = f/1e9
  echo "$&fghz GHz: $&before before the window, $&after after it, $&cleared after the reset pulse"
  echo "count_error = $&count_error"
  echo "reset_count = $&cleared"
  echo "unsettled_bits = $&unsettled"

  * supply power with the window open, and idle once the count has settled
  let topen = twin + 4/f
  let tclose = tend - 2/f
  let tidle = tend + 5/f
  let tidle_end = tend + 10/f
  meas tran iopen avg i(Vcnt) from=$&topen to=$&tclose
  meas tran iidle avg i(Vcnt) from=$&tidle to=$&tidle_end
  let active_uw = -iopen*vs*1e6
  let idle_uw = -iidle*vs*1e6
  echo "active_uw = $&active_uw"
  echo "idle_uw = $&idle_uw"
end

* run time, for the README's table of CPU minutes
shell sh $ROOT/bench/cputime.sh
.endc
.end
