* ----------------------------------------------------------------------------
* bb_gate.sp   Behavioural one-in-four detector clock gate
* ----------------------------------------------------------------------------

.subckt bb_gate tap_mid sel clk_bb vdd vss

* bridges in
Aadc [tap_mid sel] [tap sel_d] bh_bb_gate_adc
.model bh_bb_gate_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* reset and falling-edge clock
Areset sel_d reset bh_bb_gate_inv
Atap_b tap tap_b bh_bb_gate_inv
.model bh_bb_gate_inv d_inverter rise_delay=1p fall_delay=1p

* divide-by-4 counter on tap_mid
Acount0 count0_b tap null reset count0 count0_b bh_bb_gate_dff
Anext1  [count0 count1] next1 bh_bb_gate_xor
Acount1 next1 tap null reset count1 count1_b bh_bb_gate_dff
Alast   [count0 count1] last bh_bb_gate_and

* The window opens on the tap_mid falling edge ahead of the chosen rising
* edge, so clk_bb takes that rising edge straight from tap_mid.
Aarm    last tap_b null reset arm arm_b bh_bb_gate_dff
Afire   arm  tap   null reset fire fire_b bh_bb_gate_dff
.model bh_bb_gate_dff d_dff clk_delay=2p set_delay=2p reset_delay=2p ic=0 rise_delay=1p fall_delay=1p
.model bh_bb_gate_xor d_xor rise_delay=1p fall_delay=1p
.model bh_bb_gate_and d_and rise_delay=1p fall_delay=1p

* window closes 150 ps after the edge
* The width delay is the one long XSPICE delay here, 150 ps less the bridge
* and flop delays ahead of it.
Awidth  fire cut bh_bb_gate_width
.model bh_bb_gate_width d_buffer rise_delay=139p fall_delay=139p
Acut_b  cut cut_b bh_bb_gate_inv
Awindow [arm cut_b] window bh_bb_gate_and

* bridge out and gate
Adac [window] [window_a] bh_bb_gate_dac
.model bh_bb_gate_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
Bclk clk_bb vss V = v(tap_mid)*v(window_a)/{vdd}

* input gates
Cg_tap tap_mid vss {0.3f*cfac}
Cg_sel sel     vss {0.1f*cfac}

.ends bb_gate
