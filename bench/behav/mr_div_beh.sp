* Behavioural divider, delay fitted to the divider bench

.subckt mr_div_beh vdd vss clk nsel0 nsel1 rstb fb params: ratio=15 delay=40p
ain [clk] [dclk] mr_div_beh_in
adiv dclk dfb mr_div_beh_count
aout [dfb] [fb] mr_div_beh_out
.model mr_div_beh_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model mr_div_beh_count d_fdiv(div_factor={ratio} high_cycles={floor(ratio/2)} i_count=0 rise_delay={delay} fall_delay={delay})
.model mr_div_beh_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends
