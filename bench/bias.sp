mr_bias references, rail coupling and preset ladder

* supplies, block current measured in Vmeas
Vdd vdd 0 {vdd} ac 0
Vss vss 0 0 ac 0
Vmeas vdd vddb 0

* enable and preset through kit inverter pairs
Ven enin 0 {vdd}
Xen1 vss vdd enin enn INVx1_ASAP7_75t_R
Xen2 vss vdd enn en INVx1_ASAP7_75t_R
Vpr prin 0 PWL(0 0 20p 0 40p {vdd})
Xpr1 vss vdd prin prn INVx1_ASAP7_75t_R
Xpr2 vss vdd prn preset INVx1_ASAP7_75t_R

Xbias vddb vss en preset vcm vref0 nbias vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7 mr_bias

* regulator-like loads
Vload load 0 0.3
Nlref load vref0 vss vss nmos_lvt l=42n nfin=8 ; regulator input gate on V0
Nlcm load vcm vss vss nmos_lvt l=42n nfin=8 ; CMFB and regulator gates on vcm

* nbias copy at the diode's own drain voltage, so it carries the reference current
Ecopy cd 0 nbias 0 1
Vcopy cd cdm 0
Ncopy cdm nbias vss vss nmos_lvt l=42n nfin=4 ; same device as the nbias diode

* preset loads, 25 pF each, started at the opposite end of the ladder
* The ladder ties the taps to vss while preset is low, so preset rises 20 ps into the run, before the loads discharge.
Ctop vtap7 vss 25p
Cbot vtap0 vss 25p
.ic v(vtap7)={vdd*0.25/0.7} v(vtap0)={vdd*0.45/0.7}

.control
shell sh $ROOT/bench/progress.sh
* operating point with the ladder off
op
let v0 = v(vref0) - v(vss)
let vcm = v(vcm)
let inb = i(vcopy)*1e6
let pblock = i(vmeas)*v(vdd)*1e6
let vnom = v(vdd)
set v0_s = $&v0
set vcm_s = $&vcm
set inb_s = $&inb
set pblock_s = $&pblock
set vnom_s = $&vnom

* rail coupling at 1 Hz, which stands for DC, and at 1 and 10 MHz
* A 1 Hz point is used for DC because a second operating point at a stepped supply does not
* always converge with the kit's models at ss_cold.
alter @vdd[acmag] = 1
ac dec 1 1 1e7
let g = mag(v(vref0) - v(vss))
let a0 = g[0]
let a1 = g[6]
let a2 = g[7]
set a0_s = $&a0
set a1_s = $&a1
set a2_s = $&a2
alter @vdd[acmag] = 0
alter @vss[acmag] = 1
ac dec 1 1 1e7
let g = mag(v(vref0) - v(vss))
let b0 = g[0]
let b1 = g[6]
let b2 = g[7]
set b0_s = $&b0
set b1_s = $&b1
set b2_s = $&b2
alter @vss[acmag] = 0

* preset ladder: taps loaded with 25 pF from the far end
tran 1p 60n 0 5p
meas tran tap7 find v(vtap7) at=59n
meas tran tap0 find v(vtap0) at=59n
meas tran ion find i(vmeas) at=59n
let e7 = abs(v(vtap7) - tap7)
let e0 = abs(v(vtap0) - tap0)
meas tran t7 when e7=1m cross=last
meas tran t0 when e0=1m cross=last
let tset = (max(t7, t0) - 30p)*1e9
let ladder = ion*1e6 - $pblock_s/$vnom_s

let worst_vdd = max(max($a0_s, $a1_s), $a2_s)
let worst_vss = max(max($b0_s, $b1_s), $b2_s)
echo v0_v = $v0_s
echo vcm_v = $vcm_s
echo nbias_ua = $inb_s
echo power_uw = $pblock_s

* A core stuck in its zero-current state would show almost no coupling, so the coupling
* figures are left out, and their rows fail, unless the core conducts.
if ($inb_s gt 1) & ($v0_s gt 0.1)
  echo v0_vdd_dc_vv = $a0_s
  echo v0_vss_dc_vv = $b0_s
  echo v0_vdd_1mhz_vv = $a1_s
  echo v0_vdd_10mhz_vv = $a2_s
  echo v0_vss_1mhz_vv = $b1_s
  echo v0_vss_10mhz_vv = $b2_s
  echo v0_vdd_vv = $&worst_vdd
  echo v0_vss_vv = $&worst_vss
else
  echo "The reference core does not conduct, so no rail coupling is given."
end
echo vtap0_v = $&tap0
echo vtap7_v = $&tap7
echo ladder_ua = $&ladder
echo tap_settle_ns = $&tset

* run time, for the README's table of CPU minutes
shell sh $ROOT/bench/cputime.sh
.endc

.end
