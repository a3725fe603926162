* mr_lf testbench: preset settling, release step and off-state leakage

.param tmove=10n
.param trel=120n

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vlo lo 0 0

* Preset and psel through kit inverter pairs; psel steps from 0 to 7 at tmove, preset falls at trel
Vpr prs 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)
Xpr1 0 vdd prs prm INVx1_ASAP7_75t_R
Xpr2 0 vdd prm preset INVx1_ASAP7_75t_R
Vps pss 0 pwl(0 0 {tmove} 0 {tmove+100p} {vdd})
Xps1 0 vdd pss psm INVx1_ASAP7_75t_R
Xps2 0 vdd psm psel INVx1_ASAP7_75t_R

Xbias vdd 0 en preset vcm vref0 nbias vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7 mr_bias
Xdut vdd 0 vcp vcn preset psel psel psel vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7 mr_lf

* Pump on the control nodes, enabled and idle
Vsu su 0 {vdd}
Vsb sb 0 0
Xu 0 vdd su up INVx1_ASAP7_75t_R
Xub 0 vdd sb upb INVx1_ASAP7_75t_R
Xcp vdd 0 up upb up upb lo vdd vdd lo vcm en vcp vcn mr_cp

* Leakage copy: preset low, control nodes held at the range ends. It is read from an
* operating point with preset low, where the ladder is off and the taps float as in lock.
Xleak vdd 0 hp hn lo vdd lo vdd vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7 mr_lf
Vhp hp 0 {vdd*0.45/0.7}
Vhn hn 0 {vdd*0.25/0.7}

.tran 5p 145n

.control
run

* Settling of all four nodes after the move, to within 1 mV of their taps
let e1 = abs(v(vcp)-v(vtap7))
let e2 = abs(v(xdut.zp)-v(vtap7))
let e3 = abs(v(vcn)-v(vtap0))
let e4 = abs(v(xdut.zn)-v(vtap0))
let e12 = (e1+e2+abs(e1-e2))/2
let e34 = (e3+e4+abs(e3-e4))/2
let err = (e12+e34+abs(e12-e34))/2*(time lt 119n)
meas tran tset when err=1m cross=last
let preset_ns = (tset - 10n)*1e9
meas tran err_end find err at=119n
let preset_err_mv = err_end*1e3

* Step on release, measured 20 ns after preset falls
meas tran vcp_on find v(vcp) at=119n
meas tran zp_on find v(xdut.zp) at=119n
meas tran vcp_off find v(vcp) at=140n
meas tran zp_off find v(xdut.zp) at=140n
meas tran vcn_on find v(vcn) at=119n
meas tran vcn_off find v(vcn) at=140n
let release_mv = abs(vcp_off - vcp_on)*1e3
if abs(vcn_off - vcn_on)*1e3 > release_mv
  let release_mv = abs(vcn_off - vcn_on)*1e3
end
let release_c1_mv = abs(zp_off - zp_on)*1e3

set preset_s = $&preset_ns
set perr_s = $&preset_err_mv
set rel_s = $&release_mv
set relc1_s = $&release_c1_mv

* Leakage into the held nodes with preset low; the phase error is for the lowest pump current, 10 uA
alter @vpr[pwl] = [ 0 0 1n 0 ]
op
let ilp = i(vhp)
let iln = i(vhn)
let leak_pa = abs(ilp)*1e12
if abs(iln)*1e12 > leak_pa
  let leak_pa = abs(iln)*1e12
end
let leak_ps = abs(ilp - iln)*3.2e-9/(2*10e-6)*1e12

echo "preset_ns = $preset_s"
echo "preset_err_mv = $perr_s"
echo "release_mv = $rel_s"
echo "release_c1_mv = $relc1_s"
echo "leak_pa = $&leak_pa"
echo "leak_ps = $&leak_ps"
.endc

.end
