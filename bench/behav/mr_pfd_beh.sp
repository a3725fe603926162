* Behavioural tri-state PFD

.subckt mr_pfd_beh vdd vss ref fb up upb dn dnb params: reset_delay=30p
ain [ref fb] [dref dfb] mr_pfd_beh_in
ahigh high mr_pfd_beh_high
aup high dref null reset dup dupb mr_pfd_beh_flop
adn high dfb null reset ddn ddnb mr_pfd_beh_flop
aboth [dup ddn] reset mr_pfd_beh_and
aout [dup dupb ddn ddnb] [up upb dn dnb] mr_pfd_beh_out

.model mr_pfd_beh_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model mr_pfd_beh_high d_pullup
.model mr_pfd_beh_flop d_dff(clk_delay=15p set_delay=15p reset_delay=15p)
.model mr_pfd_beh_and d_and(rise_delay={reset_delay} fall_delay=10p)
.model mr_pfd_beh_out dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)
.ends
