mr_cnt window count, idle power and reset at 12.5 and 3 GHz

.param fclk=12.5e9 cycles=46
.param tper={1/fclk}
.param twin={10.5*tper} tend={twin+cycles*tper}

Vdd vdd 0 {vdd}
Vcnt vcnt 0 {vdd}

* clock through a kit inverter pair, as from mr_buf
Vclk clksrc 0 pulse(0 {vdd} 20p 15p 15p {0.5*tper-15p} {tper})
Xck1 0 vdd clksrc clkb INVx2_ASAP7_75t_R
Xck2 0 vdd clkb clk INVx4_ASAP7_75t_R

* controls through kit inverters, half a cycle away from the clock edges
* The window is open for exactly 'cycles' clock periods, then rstb is pulsed low late
* in the run to show that it clears the count.
Vrst rstsrc 0 pwl(0 {vdd} {6.5*tper} {vdd} {6.5*tper+10p} 0 {tend+14.5*tper} 0 {tend+14.5*tper+10p} {vdd} {tend+16.5*tper} {vdd} {tend+16.5*tper+10p} 0)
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
* so every run starts from zero (uic) and the reset sets the state.
.options method=trap

.control
foreach run 1 2
  if $run = 1
    let f = 12.5e9
    let cycles = 46
  else
    let f = 3e9
    let cycles = 22
  end
  alterparam fclk = $&f
  alterparam cycles = $&cycles
  reset
  let tend = (10.5+cycles)/f
  let tstop = tend+20/f
  tran 1p $&tstop uic
  let half = v(vdd)[0]/2

  * count after the window, then after the reset pulse
  let tread = tend+8/f
  let tclear = tend+19.5/f
  let count = 0
  let cleared = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9
    meas tran level find v(cnt$bit) at=$&tread
    meas tran rest find v(cnt$bit) at=$&tclear
    let count = count + weight*(level gt half)
    let cleared = cleared + weight*(rest gt half)
    let weight = 2*weight
  end
  let count_error = count - cycles/2
  echo "count_error = $&count_error"
  echo "reset_count = $&cleared"

  * supply power with the window open and closed
  let topen = (14.5)/f
  let tclose = tend-2/f
  let tidle = tend+6/f
  let tidle_end = tend+14/f
  meas tran iopen avg i(Vcnt) from=$&topen to=$&tclose
  meas tran iidle avg i(Vcnt) from=$&tidle to=$&tidle_end
  let active_uw = -iopen*v(vdd)[0]*1e6
  let idle_uw = -iidle*v(vdd)[0]*1e6
  echo "active_uw = $&active_uw"
  echo "idle_uw = $&idle_uw"
end
.endc
.end
