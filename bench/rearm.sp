mr_bias and mr_reg enabled, disabled for 50 ns and enabled again: the regulator's bypass timer re-arms

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* enable: on at 10 ns, off at 400 ns for 50 ns, on again; 20 ps edges
Ven en 0 PWL(0 0 10n 0 10.02n {vdd} 400n {vdd} 400.02n 0 450n 0 450.02n {vdd})
* The kit's devices abort at a long step just past an enable edge, so sources with no amplitude put
* breakpoints every 2 ps from 20 ps ahead of each edge to 200 ps past it, as in the start-up bench.
Vpace1 pace1 0 PULSE(0 0 9.98n 0.5p 0.5p 0.5p 2p 110)
Vpace2 pace2 0 PULSE(0 0 399.98n 0.5p 0.5p 0.5p 2p 110)
Vpace3 pace3 0 PULSE(0 0 449.98n 0.5p 0.5p 0.5p 2p 110)

Xbias vdd vss en vss vcm vref0 nbias vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7 mr_bias

* regulator with the control at its centre; the ring is a resistor that draws its 0.3 mA at 0.36 V,
* since only the timer and the rails' return are read here
Ecp vcp 0 vcm 0 1
Ecn vcn 0 vcm 0 1
Xreg vdd vss vcp vcn vref0 vcm nbias en vp vn mr_reg
Rring vp vn 1.2k

.control
shell sh $ROOT/bench/progress.sh
tran 10p 800n 0 50p
* the bypass is on while byp is high, from each enable's rising edge until the timer runs out
meas tran on1 when v(en)=0.35 rise=1
meas tran off1 when v(xreg.byp)=0.35 fall=1 from=10n
meas tran on2 when v(en)=0.35 rise=2
meas tran off2 when v(xreg.byp)=0.35 fall=1 from=450n
meas tran byp2 find v(xreg.byp) at=452n
let first = (off1 - on1)*1e9
let second = (off2 - on2)*1e9
let ratio = second/first
echo first_hold_ns = $&first
echo second_hold_ns = $&second
echo rearm_ratio = $&ratio
echo byp_after_reenable_v = $&byp2
shell sh $ROOT/bench/cputime.sh
.endc

.end
