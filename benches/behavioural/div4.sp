* ----------------------------------------------------------------------------
* div4.sp   Behavioural divide-by-4
* ----------------------------------------------------------------------------

.subckt div4 clk q vdd vss

* bridge in
Aadc [clk] [clk_d] bh_div4_adc
.model bh_div4_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* two-bit counter
Acount0 count0_b clk_d null null count0 count0_b bh_div4_dff
Anext1  [count0 count1] next1 bh_div4_xor
Acount1 next1 clk_d null null count1 count1_b bh_div4_dff
.model bh_div4_dff d_dff clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p
.model bh_div4_xor d_xor rise_delay=1p fall_delay=1p

* bridge out
Adac [count1] [q] bh_div4_dac
.model bh_div4_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

* input gate
Cg_clk clk vss {0.2f*cfac}

.ends div4
