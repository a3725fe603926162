mr_reg with mr_ring and mr_bias, frequency of every band at the ends and middle of the control

* The chip powers up from zero in the first 1 ns and settles for 60 ns, because the operating
* point of the whole loop fails to converge at some corners. One transient then walks the eight
* bands, each through vd = -0.2, 0 and +0.2 V. Each step settles for 2.5 ns and then holds for
* at least 20 cycles at 2.6 GHz times 1.07 per band.

* supplies, the core on its own source for its current
Vcore vddc 0 pwl(0 0 1n {vdd})
Vaux vdda 0 pwl(0 0 1n {vdd})
Ven en 0 pwl(0 0 1n {vdd})
Vpre preset 0 0

* control, held about vcm as the pump's common-mode loop holds it
Vvd vd 0 pwl(0 -0.2 74.2n -0.2 74.3n 0 84.4n 0 84.5n 0.2 94.6n 0.2 94.7n -0.2 104.3n -0.2 104.4n 0
+ 114n 0 114.1n 0.2 123.7n 0.2 123.8n -0.2 132.9n -0.2 133n 0 142.1n 0 142.2n 0.2 151.3n 0.2 151.4n -0.2
+ 160.1n -0.2 160.2n 0 168.9n 0 169n 0.2 177.7n 0.2 177.8n -0.2 186.1n -0.2 186.2n 0 194.5n 0
+ 194.6n 0.2 202.9n 0.2 203n -0.2 210.9n -0.2 211n 0 218.9n 0 219n 0.2 226.9n 0.2 227n -0.2
+ 234.6n -0.2 234.7n 0 242.3n 0 242.4n 0.2 250n 0.2 250.1n -0.2 257.3n -0.2 257.4n 0 264.6n 0
+ 264.7n 0.2 271.9n 0.2)
Ehalf half 0 vd 0 0.5
Ecp vcp half vcm 0 1
Ecn vcn 0 vcm half 1

* band code, stepped at the start of each band
Vb0 band0 0 pwl(0 0 94.6n 0 94.7n {vdd} 123.7n {vdd} 123.8n 0 151.3n 0 151.4n {vdd} 177.7n {vdd}
+ 177.8n 0 202.9n 0 203n {vdd} 226.9n {vdd} 227n 0 250n 0 250.1n {vdd})
Vb1 band1 0 pwl(0 0 123.7n 0 123.8n {vdd} 177.7n {vdd} 177.8n 0 226.9n 0 227n {vdd})
Vb2 band2 0 pwl(0 0 177.7n 0 177.8n {vdd})

Xbias vdda 0 en preset vcm vref0 nbias t0 t1 t2 t3 t4 t5 t6 t7 mr_bias
Xreg vddc 0 vcp vcn vref0 vcm nbias en vp vn mr_reg
Xring vddc 0 vp vn band0 band1 band2 ph1 ph2 ph3 mr_ring

* buffer input stand-in
Xload1 0 vdda ph1 out1 INVx1_ASAP7_75t_R
Xload2 0 vdda ph1 out2 INVx1_ASAP7_75t_R

* crossing level for the measurements only
Bmid mid 0 v='(v(vp)+v(vn))/2'

.options method=trap
.tran 2.5p 271.9n 0 2.5p uic

.control
run

* measurement windows, settling excluded
let from = vector(24)
let upto = vector(24)
compose from values 66.5n 76.7n 86.9n 97.1n 106.8n 116.5n 126.2n 135.4n 144.6n 153.8n 162.6n 171.4n
+ 180.2n 188.6n 197n 205.4n 213.4n 221.4n 229.4n 237.1n 244.8n 252.5n 259.8n 267.1n
compose upto values 74.2n 84.4n 94.6n 104.3n 114n 123.7n 132.9n 142.1n 151.3n 160.1n 168.9n 177.7n
+ 186.1n 194.5n 202.9n 210.9n 218.9n 226.9n 234.6n 242.3n 250n 257.3n 264.6n 271.9n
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
meas tran icore avg i(vcore) from=188.6n to=194.5n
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
