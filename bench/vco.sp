mr_reg with mr_ring and mr_bias, frequency of every band at the ends and middle of the control

* One transient walks the eight bands, each through vd = -0.2, 0 and +0.2 V. Each step
* settles for 2.5 ns and then holds for at least 20 cycles at 2.6 GHz times 1.07 per band.

* supplies, the core on its own source for its current
Vcore vddc 0 {vdd}
Vaux vdda 0 {vdd}
Ven en 0 {vdd}
Vpre preset 0 0

* control, held about vcm as the pump's common-mode loop holds it
Vvd vd 0 pwl(0 -0.2 14.2n -0.2 14.3n 0 24.4n 0 24.5n 0.2 34.6n 0.2 34.7n -0.2 44.3n -0.2 44.4n 0
+ 54n 0 54.1n 0.2 63.7n 0.2 63.8n -0.2 72.9n -0.2 73n 0 82.1n 0 82.2n 0.2 91.3n 0.2 91.4n -0.2
+ 100.1n -0.2 100.2n 0 108.9n 0 109n 0.2 117.7n 0.2 117.8n -0.2 126.1n -0.2 126.2n 0 134.5n 0
+ 134.6n 0.2 142.9n 0.2 143n -0.2 150.9n -0.2 151n 0 158.9n 0 159n 0.2 166.9n 0.2 167n -0.2
+ 174.6n -0.2 174.7n 0 182.3n 0 182.4n 0.2 190n 0.2 190.1n -0.2 197.3n -0.2 197.4n 0 204.6n 0
+ 204.7n 0.2 211.9n 0.2)
Ehalf half 0 vd 0 0.5
Ecp vcp half vcm 0 1
Ecn vcn 0 vcm half 1

* band code, stepped at the start of each band
Vb0 band0 0 pwl(0 0 34.6n 0 34.7n {vdd} 63.7n {vdd} 63.8n 0 91.3n 0 91.4n {vdd} 117.7n {vdd}
+ 117.8n 0 142.9n 0 143n {vdd} 166.9n {vdd} 167n 0 190n 0 190.1n {vdd})
Vb1 band1 0 pwl(0 0 63.7n 0 63.8n {vdd} 117.7n {vdd} 117.8n 0 166.9n 0 167n {vdd})
Vb2 band2 0 pwl(0 0 117.7n 0 117.8n {vdd})

Xbias vdda 0 en preset vcm vref0 nbias t0 t1 t2 t3 t4 t5 t6 t7 mr_bias
Xreg vddc 0 vcp vcn vref0 vcm nbias en vp vn mr_reg
Xring vddc 0 vp vn band0 band1 band2 ph1 ph2 ph3 mr_ring

* buffer input stand-in
Xload1 0 vdda ph1 out1 INVx1_ASAP7_75t_R
Xload2 0 vdda ph1 out2 INVx1_ASAP7_75t_R

* crossing level for the measurements only
Bmid mid 0 v='(v(vp)+v(vn))/2'

* Pinning one ring node near mid-swing for the operating point breaks the ring's loop, where
* Newton often fails, and the small offset starts the oscillation. The node sets steer it past
* the reference's start-up states.
.ic v(ph1)=0.3
.nodeset v(vref0)=0.456 v(nbias)=0.29 v(vcm)=0.35 v(vp)=0.555 v(vn)=0.1
.options method=trap
.tran 2.5p 211.9n 0 2.5p

.control
run

* measurement windows, settling excluded
let from = vector(24)
let upto = vector(24)
compose from values 6.5n 16.7n 26.9n 37.1n 46.8n 56.5n 66.2n 75.4n 84.6n 93.8n 102.6n 111.4n
+ 120.2n 128.6n 137n 145.4n 153.4n 161.4n 169.4n 177.1n 184.8n 192.5n 199.8n 207.1n
compose upto values 14.2n 24.4n 34.6n 44.3n 54n 63.7n 72.9n 82.1n 91.3n 100.1n 108.9n 117.7n
+ 126.1n 134.5n 142.9n 150.9n 158.9n 166.9n 174.6n 182.3n 190n 197.3n 204.6n 211.9n
let freq = vector(24)*0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  let ta = from[$k]
  let tb = upto[$k]
  meas tran first$k when v(ph1)=v(mid) rise=1 from=$&ta to=$&tb
  meas tran last$k when v(ph1)=v(mid) rise=21 from=$&ta to=$&tb
  let freq[$k] = 20/(last{$k}-first{$k})/1e9
end

* A window that found no 20 cycles leaves a zero, and then no figure is printed.
if vecmin(freq) <= 0
  echo "vco bench: a measurement window found no 20 cycles"
  quit 1
end

foreach b 0 1 2 3 4 5 6 7
  let fm = freq[3*$b]
  let fz = freq[3*$b+1]
  let fp = freq[3*$b+2]
  let kvco = (fp-fm)/0.4
  echo "f_b{$b}_m = $&fm"
  echo "f_b{$b}_z = $&fz"
  echo "f_b{$b}_p = $&fp"
  echo "kvco_b$b = $&kvco"
end

* core current in band 4 at vd = 0
meas tran icore avg i(vcore) from=128.6n to=134.5n
let icore_ma = -icore*1e3
echo "icore_ma = $&icore_ma"

* adjacent bands b and b+1 share (f_b at +0.2 V - f_b+1 at -0.2 V)/f_b+1 at -0.2 V
let lo = vector(7)
let hi = vector(7)
foreach b 0 1 2 3 4 5 6
  let lo[$b] = freq[3*$b+3]
  let hi[$b] = freq[3*$b+2]
end
let ov = 100*(hi-lo)/lo
let overlap = vecmin(ov)
let fmin = freq[0]
let fmax = freq[23]
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_pct = $&overlap"
.endc
.end
