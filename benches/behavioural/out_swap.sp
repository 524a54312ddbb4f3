* ----------------------------------------------------------------------------
* out_swap.sp   Behavioural output polarity swap
* ----------------------------------------------------------------------------

.subckt out_swap c0 c90 c180 c270 swap ck0 ck90 ck180 ck270 vdd vss

.param vcmp = 10m
.param rout = 50

* The series resistors keep the ideal sources off the lane load gates.
Bsel s vss V = 0.5*(1+tanh((v(swap)-{vdd/2})/{vcmp}))
B0   d0   vss V = v(c0)*(1-v(s))   + v(c180)*v(s)
B180 d180 vss V = v(c180)*(1-v(s)) + v(c0)*v(s)
B90  d90  vss V = v(c90)*(1-v(s))  + v(c270)*v(s)
B270 d270 vss V = v(c270)*(1-v(s)) + v(c90)*v(s)
R0   d0   ck0   {rout}
R180 d180 ck180 {rout}
R90  d90  ck90  {rout}
R270 d270 ck270 {rout}

* input gates
Cg_0   c0   vss {0.3f*cfac}
Cg_90  c90  vss {0.3f*cfac}
Cg_180 c180 vss {0.3f*cfac}
Cg_270 c270 vss {0.3f*cfac}
Cg_sw  swap vss {0.1f*cfac}

.ends out_swap
