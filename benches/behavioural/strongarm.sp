* ----------------------------------------------------------------------------
* strongarm.sp   Behavioural clocked comparator with held output
* ----------------------------------------------------------------------------

.subckt strongarm clk in_p in_n q q_b vdd vss

.param vres = 1m

* input sign
Bsign sign vss V = {vdd}*0.5*(1+tanh((v(in_p)-v(in_n))/{vres}))

* decision on the clk rising edge
Aadc [clk sign] [clk_d sign_d] bh_strongarm_adc
.model bh_strongarm_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Alatch sign_d clk_d null null dq dq_b bh_strongarm_dff
.model bh_strongarm_dff d_dff clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=1p fall_delay=1p

* outputs
Adac [dq dq_b] [q q_b] bh_strongarm_dac
.model bh_strongarm_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

* input gates
Cg_clk  clk  vss {0.3f*cfac}
Cg_in_p in_p vss {0.5f*cfac}
Cg_in_n in_n vss {0.5f*cfac}

.ends strongarm
