* Behavioural oscillator and divider at the ring's rate, the earlier form of mr_osc_beh

.subckt mr_osc_ring_beh vdd vss vp vn fb
+ params: s1=0.40 s2=0.425 s3=0.45 s4=0.475 s5=0.50 f1=3.9g f2=4.3g f3=4.7g f4=5.1g f5=5.5g i0=0.6m gi=3m
+ ratio=15 delay=40p
aosc %vd(vp vn) tick mr_osc_ring_beh_vco
adiv tick divided mr_osc_ring_beh_count
aout [divided] [fb] mr_osc_ring_beh_out
bload vp vn i={i0 + gi*(v(vp,vn) - s3)}
.model mr_osc_ring_beh_vco d_osc(cntl_array=[{s1} {s2} {s3} {s4} {s5}] freq_array=[{f1} {f2} {f3} {f4} {f5}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model mr_osc_ring_beh_count d_fdiv(div_factor={ratio} high_cycles={floor(ratio/2)} i_count=0 rise_delay={delay} fall_delay={delay})
.model mr_osc_ring_beh_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends
