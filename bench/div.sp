mr_div ratio and clk-to-fb delay at 12.5, 4.6875 and 3 GHz

.param fclk=4.6875e9
.param tper={1/fclk}

Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}

* clock through a kit inverter pair, as from mr_buf
Vclk clksrc 0 pulse(0 {vdd} 20p 15p 15p {0.5*tper-15p} {tper})
Xck1 0 vdd clksrc clkb INVx2_ASAP7_75t_R
Xck2 0 vdd clkb clk INVx4_ASAP7_75t_R

* controls through kit inverters, changed half a cycle away from the clock edges
* Reset is released at 12.5 cycles. The first fb edge follows two cycles later, the ratio
* moves from 14 to 15 and then to 16 just after the second and third fb edges.
Vrst rstsrc 0 pwl(0 {vdd} {12.5*tper} {vdd} {12.5*tper+10p} 0)
Xrst 0 vdd rstsrc rstb INVx1_ASAP7_75t_R
Vsel0 sel0src 0 pwl(0 {vdd} {30.5*tper} {vdd} {30.5*tper+10p} 0 {45.5*tper} 0 {45.5*tper+10p} {vdd})
Xsel0 0 vdd sel0src nsel0 INVx1_ASAP7_75t_R
Vsel1 sel1src 0 pwl(0 {vdd} {45.5*tper} {vdd} {45.5*tper+10p} 0)
Xsel1 0 vdd sel1src nsel1 INVx1_ASAP7_75t_R

Xdiv vdiv 0 clk nsel0 nsel1 rstb fb mr_div

* PFD input load
Xfb1 0 vdd fb fbload1 INVx1_ASAP7_75t_R
Xfb2 0 vdd fb fbload2 INVx1_ASAP7_75t_R
Cfb fb 0 {0.15f*wire}

* The dynamic TSPC nodes leave the operating point without a solution at some corners,
* so every run starts from zero (uic) and the reset sets the state.
.options method=trap

.control
foreach f 12.5e9 4.6875e9 3e9
  alterparam fclk = $f
  reset
  let tstop = 62/$f
  tran 1p $&tstop uic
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
  echo "ratio14 = $&ratio14"
  echo "ratio15 = $&ratio15"
  echo "ratio16 = $&ratio16"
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
.endc
.end
