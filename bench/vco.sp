mr_reg with mr_ring and mr_bias, frequency of every band at the ends and middle of the control

* The chip powers up from zero in the first 1 ns and settles until lead, because the operating
* point of the whole loop fails to converge at some corners. One transient then walks the eight
* bands, one segment a point, through vd = -0.2, 0 and +0.2 V in the even bands and back down
* in the odd ones, so the control never steps by more than 0.2 V. Each segment settles for 4 ns,
* since the regulator rings for about that long after a control step, and is then measured over
* as many whole cycles as its window holds. A 5 ps step moved every frequency by at most 0.25%
* against 2.5 ps, and takes about half the time.
.param lead=62n seg=10n settle=4n ramp=0.1n

* offsets of the regulator's references, zero unless a row sets a part off by its allowance
.param vosp=0 vosn=0

* supplies, the core on its own source for its current
Vcore vddc 0 pwl(0 0 1n {vdd})
Vaux vdda 0 pwl(0 0 1n {vdd})
Ven en 0 pwl(0 0 1n {vdd})
Vpre preset 0 0

* control, held about vcm as the pump's common-mode loop holds it
Vvd vd 0 pwl(0 -0.2 {seg} -0.2 {seg+ramp} 0 {2*seg} 0 {2*seg+ramp} 0.2 {4*seg} 0.2 {4*seg+ramp} 0
+ {5*seg} 0 {5*seg+ramp} -0.2 {6*seg} -0.2) td={lead} r=0
Ehalf half 0 vd 0 0.5
Ecp vcp half vcm 0 1
Ecn vcn 0 vcm half 1

* band code, one step every three segments
Vb0 band0 0 pulse(0 {vdd} {lead+3*seg} {ramp} {ramp} {3*seg-ramp} {6*seg})
Vb1 band1 0 pulse(0 {vdd} {lead+6*seg} {ramp} {ramp} {6*seg-ramp} {12*seg})
Vb2 band2 0 pulse(0 {vdd} {lead+12*seg} {ramp} {ramp} {12*seg-ramp} {24*seg})

Xbias vdda 0 en preset vcm vref0 nbias t0 t1 t2 t3 t4 t5 t6 t7 mr_bias
Xreg vddc 0 vcp vcn vref0 vcm nbias en vp vn mr_reg vosp={vosp} vosn={vosn}
Xring vddc 0 vp vn band0 band1 band2 ph1 ph2 ph3 mr_ring

* buffer input stand-in
Xload1 0 vdda ph1 out1 INVx1_ASAP7_75t_R
Xload2 0 vdda ph1 out2 INVx1_ASAP7_75t_R

* crossing level for the measurements only
Bmid mid 0 v='(v(vp)+v(vn))/2'

* segment timing read back by the control block, measurements only
Vlead tlead 0 {lead}
Vseg tseg 0 {seg}
Vsettle tsettle 0 {settle}

* wire load and passive scales, printed to show which ran
Vwire wirescale 0 {wire}
Vrscale rscaleval 0 {rscale}
Vcscale cscaleval 0 {cscale}
Vvosp vospval 0 {vosp}
Vvosn vosnval 0 {vosn}

* one ring node apart at the start, so the noiseless ring leaves its metastable point
.ic v(ph2)=0.1

.options method=trap
.tran 5p {lead+24*seg} 0 5p uic

.control
shell sh $ROOT/bench/progress.sh
run
let lead = v(tlead)[0]
let seg = v(tseg)[0]
let settle = v(tsettle)[0]
let supply = v(vddc)[length(v(vddc))-1]

* one window a segment: the first rising crossing and its period set how many cycles fit
let freq = vector(24)*0
let headroom = vector(24)*0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  let ta = lead + $k*seg + settle
  let tb = lead + ($k+1)*seg
  let first$k = -1
  let second$k = -1
  let last$k = -1
  meas tran first$k when v(ph1)=v(mid) rise=1 from=$&ta to=$&tb
  meas tran second$k when v(ph1)=v(mid) rise=2 from=$&ta to=$&tb
  if first$k < 0 or second$k <= first$k
    echo "vco bench: segment $k holds no whole cycle"
    quit 1
  end
  * a tenth of the window is kept spare, since the first period only estimates the rest
  let cycles = floor(0.9*(tb - first$k)/(second$k - first$k))
  if cycles < 8
    echo "vco bench: segment $k holds fewer than 8 cycles"
    quit 1
  end
  let edge = cycles + 1
  meas tran last$k when v(ph1)=v(mid) rise=$&edge from=$&ta to=$&tb
  if last$k <= second$k
    echo "vco bench: segment $k lost its last edge"
    quit 1
  end
  let freq[$k] = cycles/(last{$k}-first{$k})/1e9
  meas tran top$k avg v(vp) from=$&ta to=$&tb
  meas tran bottom$k avg v(vn) from=$&ta to=$&tb
  let headroom[$k] = supply - top$k
  if bottom$k < headroom[$k]
    let headroom[$k] = bottom$k
  end
end

* A window whose edges were not found leaves a zero, and then no figure is printed.
if vecmin(freq) <= 0
  echo "vco bench: a measurement window found no cycles"
  quit 1
end

* band b at vd = -0.2 and +0.2 V, in the order the segments visit them
let low = vector(8)
let high = vector(8)
let endlow = vector(8)
let endhigh = vector(8)
foreach b 0 1 2 3 4 5 6 7
  let up = 1 - 2*($b - 2*floor($b/2))
  let first = 3*$b
  let last = 3*$b + 2
  if up > 0
    let low[$b] = freq[first]
    let high[$b] = freq[last]
    let endlow[$b] = headroom[first]
    let endhigh[$b] = headroom[last]
  else
    let low[$b] = freq[last]
    let high[$b] = freq[first]
    let endlow[$b] = headroom[last]
    let endhigh[$b] = headroom[first]
  end
end

let wirescale = v(wirescale)[0]
let rscaleval = v(rscaleval)[0]
let cscaleval = v(cscaleval)[0]
let vospval = v(vospval)[0]
let vosnval = v(vosnval)[0]
echo "wire = $&wirescale"
echo "rscale = $&rscaleval"
echo "cscale = $&cscaleval"
echo "vosp = $&vospval"
echo "vosn = $&vosnval"

foreach b 0 1 2 3 4 5 6 7
  let fm = low[$b]
  let fz = freq[3*$b+1]
  let fp = high[$b]
  let kvco = (fp-fm)/0.4
  echo "f_b{$b}_m = $&fm"
  echo "f_b{$b}_z = $&fz"
  echo "f_b{$b}_p = $&fp"
  echo "kvco_b$b = $&kvco"
end

* core current in band 4 at vd = 0
let ta = lead + 13*seg + settle
let tb = lead + 14*seg
meas tran icore avg i(vcore) from=$&ta to=$&tb
let icore_ma = -icore*1e3
echo "icore_ma = $&icore_ma"

* pass-device headroom at the ends of the control, the smaller of vdd - VP and VN
let headroom_mv = vecmin(endlow)*1e3
if vecmin(endhigh)*1e3 < headroom_mv
  let headroom_mv = vecmin(endhigh)*1e3
end
echo "headroom_mv = $&headroom_mv"

* adjacent bands b and b+1 share (f_b at +0.2 V - f_b+1 at -0.2 V)/f_b+1 at -0.2 V
let ov = vector(7)
foreach b 0 1 2 3 4 5 6
  let ov[$b] = 100*(high[$b] - low[$b+1])/low[$b+1]
end
let overlap = vecmin(ov)
let fmin = low[0]
let fmax = high[7]
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_pct = $&overlap"

* run time, for the README's table of CPU minutes
shell sh $ROOT/bench/cputime.sh
.endc
.end
