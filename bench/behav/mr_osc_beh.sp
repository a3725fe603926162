* Behavioural oscillator and divider for the settling run, fitted to the vco and divider benches

.subckt mr_osc_beh vdd vss vp vn fb
+ params: s1=0.40 s2=0.425 s3=0.45 s4=0.475 s5=0.50 f1=3.9g f2=4.3g f3=4.7g f4=5.1g f5=5.5g i0=0.6m gi=3m
+ ratio=15 delay=40p

* One oscillator runs at the fb rate, its phase integrating the ring frequency over the ratio, so
* the run has no edges at the ring's rate. The detector acts on rising edges only, so fb has a
* 50% duty cycle, which puts its falling edge with the reference's.
aosc %vd(vp vn) early mr_osc_beh_vco
alate early late mr_osc_beh_late
aout [late] [fb] mr_osc_beh_out
bload vp vn i={i0 + gi*(v(vp,vn) - s3)}

* herald
* The same edges 30 ps early drive a bridge into no load, whose corners are breakpoints just
* ahead of each fb edge. The kit's devices abort when a long step meets an edge.
aherald [early] [herald] mr_osc_beh_herald
rherald herald vss 1meg

.model mr_osc_beh_vco d_osc(cntl_array=[{s1} {s2} {s3} {s4} {s5}]
+ freq_array=[{f1/ratio} {f2/ratio} {f3/ratio} {f4/ratio} {f5/ratio}]
+ duty_cycle=0.5 init_phase=0 rise_delay={max(delay-30p,1p)} fall_delay={max(delay-30p,1p)})
.model mr_osc_beh_late d_buffer(rise_delay=30p fall_delay=30p)
.model mr_osc_beh_herald dac_bridge(out_low=0 out_high={vdd} t_rise=25p t_fall=25p)
.model mr_osc_beh_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends
