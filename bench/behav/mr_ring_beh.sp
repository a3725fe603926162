* Behavioural ring, frequency and supply current fitted to the vco bench

.subckt mr_ring_beh vdd vss vp vn band0 band1 band2 ph1 ph2 ph3
+ params: s1=0.40 s2=0.425 s3=0.45 s4=0.475 s5=0.50 f1=3.9g f2=4.3g f3=4.7g f4=5.1g f5=5.5g i0=0.6m gi=3m
aosc %vd(vp vn) tick mr_ring_beh_osc
abridge [tick] [level] mr_ring_beh_out
bph1 ph1 vss v={v(vn,vss) + v(vp,vn)*v(level,vss)}
bload vp vn i={i0 + gi*(v(vp,vn) - s3)}
rph2 ph2 vss 1meg
rph3 ph3 vss 1meg
.model mr_ring_beh_osc d_osc(cntl_array=[{s1} {s2} {s3} {s4} {s5}] freq_array=[{f1} {f2} {f3} {f4} {f5}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model mr_ring_beh_out dac_bridge(out_low=0 out_high=1 t_rise=15p t_fall=15p)
.ends
