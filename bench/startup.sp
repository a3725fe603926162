mr_bias start-up from a discharged state

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* enable through a kit inverter pair, 20 ps edge at 20 ns
Ven enin 0 PWL(0 0 20n 0 20.02n {vdd})
Xdrv1 vss vdd enin enn INVx1_ASAP7_75t_R
Xdrv2 vss vdd enn en INVx1_ASAP7_75t_R

Xbias vdd vss en vss vcm vref0 nbias vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7 mr_bias

* regulator-like loads
Vload load 0 0.3
Nlref load vref0 vss vss nmos_lvt l=42n nfin=8 ; regulator input gate on V0
Nlcm load vcm vss vss nmos_lvt l=42n nfin=8 ; CMFB and regulator gates on vcm
Vtail tail 0 0.2
Nltail tail nbias vss vss nmos_lvt l=42n nfin=4 ; one regulator tail

* every node discharged
.ic v(vref0)=0 v(xbias.vout)=0 v(nbias)=0 v(vcm)=0 v(xbias.ed)=0

.control
tran 1p 270n 0 5p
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
echo v0_final_v = $&vfin
echo started = $&started
echo v0_settle_ns = $&settle
echo v0_capture_mv = $&capture
.endc

.end
