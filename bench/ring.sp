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
foreach b 0 1 2 3 4 5 6 7
  alterparam band = $b
  foreach sw 40 45 50
    alterparam swing = {$sw/100}
    reset
    run
    let vm = (v(vp)[0]+v(vn)[0])/2
    meas tran t1 when v(ph1)=$&vm rise=8
    meas tran t2 when v(ph1)=$&vm rise=28
    let f = 20/(t2-t1)/1e9
    meas tran ir avg i(vp) from=t1 to=t2
    let ima = -ir*1e3
    echo "f_b{$b}_s$sw = $&f"
    echo "i_b{$b}_s$sw = $&ima"
  end
end
.endc
.end
