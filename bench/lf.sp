mr_lf preset settling, preset error, release step and off-state leakage

.param tmove=5n
.param trel=90n
.param tstop={trel+22n}
.csparam tmove={tmove}
.csparam trel={trel}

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
* operating point with preset low, where the ladder is off and the taps rest as in lock.
Xleak vdd 0 hp hn lo vdd lo vdd vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7 mr_lf
Vhp hp 0 {vdd*0.45/0.7}
Vhn hn 0 {vdd*0.25/0.7}

.tran 5p {tstop}

.control
shell sh $ROOT/bench/progress.sh
run

* Preset move, tap 0 to tap 7 on vcp and the other way on vcn
let tbefore = tmove - 0.1n
let tend = trel - 1n
meas tran p0 find v(vcp) at=$&tbefore
meas tran n0 find v(vcn) at=$&tbefore
meas tran zp0 find v(xdut.zp) at=$&tbefore
meas tran zn0 find v(xdut.zn) at=$&tbefore
meas tran p1 find v(vcp) at=$&tend
meas tran n1 find v(vcn) at=$&tend
meas tran zp1 find v(xdut.zp) at=$&tend
meas tran zn1 find v(xdut.zn) at=$&tend
meas tran top find v(vtap7) at=$&tend
meas tran bottom find v(vtap0) at=$&tend

* Settling, every node within exp(-5) of its own move (five time constants)
let e1 = abs(v(vcp) - p1)/abs(p1 - p0)
let e2 = abs(v(xdut.zp) - zp1)/abs(zp1 - zp0)
let e3 = abs(v(vcn) - n1)/abs(n1 - n0)
let e4 = abs(v(xdut.zn) - zn1)/abs(zn1 - zn0)
let e12 = (e1 + e2 + abs(e1 - e2))/2
let e34 = (e3 + e4 + abs(e3 - e4))/2
let err = (e12 + e34 + abs(e12 - e34))/2*(time gt tmove)*(time lt tend)
let limit = exp(-5)
meas tran tset when err=$&limit cross=last
let preset_ns = (tset - tmove)*1e9

* Preset error against the selected taps, and the smallest move
let miss1 = abs(p1 - top)
let miss2 = abs(zp1 - top)
let miss3 = abs(n1 - bottom)
let miss4 = abs(zn1 - bottom)
compose misses values $&miss1 $&miss2 $&miss3 $&miss4
let preset_error_mv = 1e3*vecmax(misses)
let move1 = p1 - p0
let move2 = zp1 - zp0
let move3 = n0 - n1
let move4 = zn0 - zn1
compose moves values $&move1 $&move2 $&move3 $&move4
let move_mv = 1e3*vecmin(moves)

* Step on release, 20 ns after preset falls
let toff = trel + 20n
meas tran vcp_off find v(vcp) at=$&toff
meas tran zp_off find v(xdut.zp) at=$&toff
meas tran vcn_off find v(vcn) at=$&toff
let release_mv = 1e3*max(abs(vcp_off - p1), abs(vcn_off - n1))
let release_c1_mv = 1e3*abs(zp_off - zp1)

set preset_s = $&preset_ns
set perr_s = $&preset_error_mv
set move_s = $&move_mv
set rel_s = $&release_mv
set relc1_s = $&release_c1_mv

* Leakage into the held nodes with preset low; the phase error is for the lowest pump current, 10 uA
alter @vpr[pwl] = [ 0 0 1n 0 ]
op
let ilp = i(vhp)
let iln = i(vhn)
let leak_pa = 1e12*max(abs(ilp), abs(iln))
let leak_ps = abs(ilp - iln)*3.2e-9/(2*10e-6)*1e12

echo "preset_ns = $preset_s"
echo "preset_error_mv = $perr_s"
echo "preset_move_mv = $move_s"
echo "release_mv = $rel_s"
echo "release_c1_mv = $relc1_s"
echo "leak_pa = $&leak_pa"
echo "leak_ps = $&leak_ps"

* run time, for the README's table of CPU minutes
shell sh $ROOT/bench/cputime.sh
.endc

.end
