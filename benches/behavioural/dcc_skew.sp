* ----------------------------------------------------------------------------
* dcc_skew.sp   Behavioural receiver and code-skewed clock pair
* ----------------------------------------------------------------------------

.subckt dcc_skew ck_in code0 code1 code2 code3 code4 code5 code6 code7 code8 ck_rx ck ckb vdd vss

* The skew ramp runs from 0 to 1 V in tramp after each ck_in crossing and is
* compared with a threshold set by the code. Moving the threshold delays one
* edge and advances the other, so the high time of ck changes by twice the
* threshold shift times tramp. Code 256 sits at 0.5 V and leaves the duty alone.
.param tramp = 200p
.param lsb   = 0.6p
.param cramp = 1f
.param vcmp  = 5m
.param vinput = 20m
.param vend  = 0.01
.param vbit  = 0.02
.param tedge = 20p
.param wout  = 0.2276

* input level
* A soft input threshold, because ck_in sits behind 50 ohm and about 1 fF, a
* 50 fs node that rings under trap after every source breakpoint.
Bin   level vss V = 0.5*(1+tanh((v(ck_in)-{vdd/2})/{vinput}))

* receiver, inverting as the transistor receiver
Brx_edge vss r_rx I = {cramp/tedge}*tanh((1-v(level)-v(r_rx))/{vend})
Crx_edge r_rx vss {cramp}
Brx      ck_rx vss V = {vdd/2}*(1+tanh((v(r_rx)-0.5)/{wout})/{tanh(0.5/wout)})

* threshold from the code
Bcode threshold vss V = 0.5 - {lsb/(2*tramp)}*((
+   0.5*(1+tanh((v(code0)-{vdd/2})/{vbit}))
+ + 1*(1+tanh((v(code1)-{vdd/2})/{vbit}))
+ + 2*(1+tanh((v(code2)-{vdd/2})/{vbit}))
+ + 4*(1+tanh((v(code3)-{vdd/2})/{vbit}))
+ + 8*(1+tanh((v(code4)-{vdd/2})/{vbit}))
+ + 16*(1+tanh((v(code5)-{vdd/2})/{vbit}))
+ + 32*(1+tanh((v(code6)-{vdd/2})/{vbit}))
+ + 64*(1+tanh((v(code7)-{vdd/2})/{vbit}))
+ + 128*(1+tanh((v(code8)-{vdd/2})/{vbit}))
+ ) - 256)

* skew ramp and comparator
Bskew vss r_skew I = {cramp/tramp}*tanh((v(level)-v(r_skew))/{vend})
Cskew r_skew vss {cramp}
Bcmp  high vss V = 0.5*(1+tanh((v(r_skew)-v(threshold))/{vcmp}))

* complementary outputs, 10 ps edges
Bck_edge  vss r_ck  I = {cramp/tedge}*tanh((v(high)-v(r_ck))/{vend})
Cck_edge  r_ck  vss {cramp}
Bck       ck  vss V = {vdd/2}*(1+tanh((v(r_ck)-0.5)/{wout})/{tanh(0.5/wout)})
Bckb_edge vss r_ckb I = {cramp/tedge}*tanh((1-v(high)-v(r_ckb))/{vend})
Cckb_edge r_ckb vss {cramp}
Bckb      ckb vss V = {vdd/2}*(1+tanh((v(r_ckb)-0.5)/{wout})/{tanh(0.5/wout)})

* input gates
Cg_ck_in ck_in vss {1f*cfac}
Cg_code0 code0 vss {0.1f*cfac}
Cg_code1 code1 vss {0.1f*cfac}
Cg_code2 code2 vss {0.1f*cfac}
Cg_code3 code3 vss {0.1f*cfac}
Cg_code4 code4 vss {0.1f*cfac}
Cg_code5 code5 vss {0.1f*cfac}
Cg_code6 code6 vss {0.1f*cfac}
Cg_code7 code7 vss {0.1f*cfac}
Cg_code8 code8 vss {0.1f*cfac}

.ends dcc_skew
