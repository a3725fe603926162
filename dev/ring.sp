mr_ring alone on ideal rails, frequency and current against swing

.param swing=0.45 shift=0 band=0
.param vmid={vdd/2}

Vdd vdd 0 {vdd}
Vp vp 0 {vmid+shift+swing/2}
Vn vn 0 {vmid+shift-swing/2}
Vb0 band0 0 {vdd*(band-2*floor(band/2))}
Vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 band2 0 {vdd*floor(band/4)}

Xring vdd 0 vp vn band0 band1 band2 ph1 ph2 ph3 mr_ring

* buffer input stand-in
Xload1 0 vdd ph1 out1 INVx1_ASAP7_75t_R
Xload2 0 vdd ph1 out2 INVx1_ASAP7_75t_R

.ic v(ph1)=0.2 v(ph2)=0.5
.options method=trap
.tran 1p 14n 0 1p

.control
* per band: swing 0.40, 0.45 and 0.50 V about vdd/2, then 0.45 V moved up and down by 10 mV
foreach b 0 1 2 3 4 5 6 7
  alterparam band = $b
  let f = vector(5)*0
  let i = vector(5)*0
  foreach k 0 1 2 3 4
    if $k < 3
      alterparam swing = {0.40+0.05*{$k}}
      alterparam shift = 0
    end
    if $k > 2
      alterparam swing = 0.45
      alterparam shift = {0.02*{$k}-0.07}
    end
    reset
    run
    let vm = (v(vp)[0]+v(vn)[0])/2
    meas tran t1{$b}x{$k} when v(ph1)=$&vm rise=8
    meas tran t2{$b}x{$k} when v(ph1)=$&vm rise=28
    meas tran ir{$b}x{$k} avg i(vp) from=t1{$b}x{$k} to=t2{$b}x{$k}
    let f[$k] = 20/(t2{$b}x{$k}-t1{$b}x{$k})/1e9
    let i[$k] = -ir{$b}x{$k}*1e3
  end
  let f40 = f[0]
  let f45 = f[1]
  let f50 = f[2]
  let ima = i[1]
  let gain = (f[2]-f[0])/0.1/f[1]
  let cm = 100*(f[4]-f[3])/2/f[1]
  echo "f_b{$b}_s40 = $&f40"
  echo "f_b{$b}_s45 = $&f45"
  echo "f_b{$b}_s50 = $&f50"
  echo "i_b{$b}_ma = $&ima"
  echo "gain_b{$b}_per_v = $&gain"
  echo "cm_b{$b}_pct_per_10mv = $&cm"
end
.endc
.end
