* ----------------------------------------------------------------------------
* bb_gate.sp   Behavioural one-in-four skip and detector clock
* ----------------------------------------------------------------------------

.subckt bb_gate tap_mid sel skip clk_bb vdd vss

* Unlike the transistor block, the skipped pulse is always a rising-edge pulse.

* bridges in
Aadc [tap_mid sel] [tap sel_d] bh_bb_gate_adc
.model bh_bb_gate_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* reset and late copies of both tap edges
Areset sel_d reset bh_bb_gate_inv
Atap_b tap tap_b bh_bb_gate_inv
.model bh_bb_gate_inv d_inverter rise_delay=1p fall_delay=1p
Alate   tap   tap_late   bh_bb_gate_late
Alate_b tap_b tap_b_late bh_bb_gate_late
.model bh_bb_gate_late d_buffer rise_delay=100p fall_delay=100p

* divide-by-4 counter on tap_mid
Acount0 count0_b tap null reset count0 count0_b bh_bb_gate_dff
Anext1  [count0 count1] next1 bh_bb_gate_xor
Acount1 next1 tap null reset count1 count1_b bh_bb_gate_dff
Alast   [count0 count1] last bh_bb_gate_and

* The window opens 100 ps after the falling edge ahead of the chosen rising
* edge and closes 100 ps after that rising edge, so it holds one pulse.
Aarm    last tap_b_late null reset arm  arm_b  bh_bb_gate_dff
Aarm2   arm  tap_late   null reset arm2 arm2_b bh_bb_gate_dff
Awindow [arm arm2_b] window bh_bb_gate_and
.model bh_bb_gate_dff d_dff clk_delay=2p set_delay=2p reset_delay=2p ic=0 rise_delay=1p fall_delay=1p
.model bh_bb_gate_xor d_xor rise_delay=1p fall_delay=1p
.model bh_bb_gate_and d_and rise_delay=1p fall_delay=1p

* bridge out, skip and gated clock
Adac [window] [window_a] bh_bb_gate_dac
.model bh_bb_gate_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
Rskip window_a skip 1k
Bclk clk_bb vss V = v(tap_mid)*v(window_a)/{vdd}

* input gates
Cg_tap tap_mid vss {0.3f*cfac}
Cg_sel sel     vss {0.1f*cfac}

.ends bb_gate
