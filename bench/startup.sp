mr_bias, mr_reg and mr_ring start-up from a discharged state

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* enable through a kit inverter pair, 20 ps edge at 20 ns
Ven enin 0 PWL(0 0 20n 0 20.02n {vdd})
* The kit's inverters abort at a long step just past the enable edge at ff and -40 C, so a source
* with no amplitude puts breakpoints every 0.5 ps from 20 ps ahead of the edge to 200 ps past it.
Vpace pace 0 PULSE(0 0 19.98n 0.5p 0.5p 0.5p 2p 110)
Xdrv1 vss vdd enin enn INVx1_ASAP7_75t_R
Xdrv2 vss vdd enn en INVx1_ASAP7_75t_R

Xbias vdd vss en vss vcm vref0 nbias vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7 mr_bias

* regulator and ring, control at its centre, band 3
Ecp vcp 0 vcm 0 1
Ecn vcn 0 vcm 0 1
Vb0 band0 0 {vdd}
Vb1 band1 0 {vdd}
Vb2 band2 0 0
Xreg vdd vss vcp vcn vref0 vcm nbias en vp vn mr_reg
Xring vdd vss vp vn band0 band1 band2 ph1 ph2 ph3 mr_ring

* buffer input stand-in
Xload1 vss vdd ph1 out1 INVx1_ASAP7_75t_R
Xload2 vss vdd ph1 out2 INVx1_ASAP7_75t_R
Bmid mid 0 v='(v(vp)+v(vn))/2'

* every node discharged, one ring node apart so the noiseless ring leaves its metastable point.
* The run starts from these values (uic) rather than an operating point, which at ss_cold does not
* converge with the ring and regulator attached.
.ic v(vref0)=0 v(xbias.vout)=0 v(nbias)=0 v(vcm)=0 v(xbias.ed)=0 v(vp)=0 v(vn)=0 v(ph1)=0 v(ph2)=0.1 v(ph3)=0

.control
shell sh $ROOT/bench/progress.sh
tran 1p 270n 0 5p uic
meas tran ten when v(en)=0.35 rise=1
meas tran vfin find v(vref0) at=269n
meas tran vcore find v(xbias.vout) at=269n
* started: the core output lies in the design window and V0 has joined it
let started = 0
if vcore > 0.40
  if vcore < 0.52
    if abs(vfin - vcore) < 0.05*vcore
      let started = 1
    end
  end
end
* settling, against the core output, which is the value V0 joins once the bypass opens
* A V0 held more than 1 mV off by an early bypass release counts as not settled.
let settle = 1e3
let capture = (vfin - vcore)*1e3
if started > 0.5
  if abs(capture) < 1
    let err = abs(v(vref0) - vcore)
    meas tran tlast when err=1m cross=last
    let settle = (tlast - ten)*1e9
  end
end
* ring: running, and VP-VN within 20 mV of the regulator's 0.792 V0, 200 ns after enable
meas tran ringa when v(ph1)=v(mid) rise=1 from=220n to=270n
meas tran ringb when v(ph1)=v(mid) rise=101 from=220n to=270n
let ring_ghz = 100/(ringb - ringa)/1e9
meas tran top avg v(vp) from=220n to=270n
meas tran bottom avg v(vn) from=220n to=270n
let rails = top - bottom
if abs(rails - 0.792*vfin) > 0.02
  let started = 0
end
echo ring_ghz = $&ring_ghz
echo rails_v = $&rails
echo v0_final_v = $&vfin
echo started = $&started
echo v0_settle_ns = $&settle
echo v0_capture_mv = $&capture

* run time, for the README's table of CPU minutes
shell sh $ROOT/bench/cputime.sh
.endc

.end
