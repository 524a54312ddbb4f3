* ----------------------------------------------------------------------------
* bbpd.sp   Bang-bang detector on buffered ring stages 1 and 3
* ----------------------------------------------------------------------------

.include bb_gate.sp
.include strongarm.sp

.subckt bbpd tap_mid sel skip in1p in1n in3p in3n bb_cross bb_polarity vdd vss

* ----------------------------------------------------------------------------
* Sampling clock
* ----------------------------------------------------------------------------
Xgate tap_mid sel skip clk_bb vdd vss bb_gate

* ----------------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------------
Xcross    clk_bb in1p in1n bb_cross    cross_b    cross_xp    cross_xn    vdd vss strongarm
Xpolarity clk_bb in3p in3n bb_polarity polarity_b polarity_xp polarity_xn vdd vss strongarm

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* The unused q_b outputs get the same load as the q outputs, which the top level loads.
Cw_clk_bb     clk_bb     vss {0.5f*wire*cfac}
Cw_cross_b    cross_b    vss {0.5f*wire*cfac}
Cw_polarity_b polarity_b vss {0.5f*wire*cfac}

.ends bbpd
