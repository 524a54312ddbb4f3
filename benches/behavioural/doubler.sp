* ----------------------------------------------------------------------------
* doubler.sp   Behavioural delay-and-XOR edge doubler
* ----------------------------------------------------------------------------

.subckt doubler ck ckb inj_en skip pulse tap_mid vdd vss

* Each delay is a ramp that runs from 0 to 1 V in twice its delay and is
* compared at 0.5 V, so rising and falling input edges see the same delay.
* tap_mid goes through the same output stage as pulse, which keeps its rising
* edge at the pulse centre. The soft input threshold starts every ramp early,
* so 57.6 ps of delay gives a 55 ps pulse.
.param tdelay = 57.6p
.param cramp  = 1f
.param vcmp   = 10m
.param vend   = 0.005
.param tedge  = 20p
.param wout   = 0.2276

* input level
Bin   level vss V = 0.5*(1+tanh((v(ck)-{vdd/2})/{vcmp}))

* full and half delay ramps
Bfull vss r_full I = {cramp/(2*tdelay)}*tanh((v(level)-v(r_full))/{vend})
Cfull r_full vss {cramp}
Bhalf vss r_half I = {cramp/tdelay}*tanh((v(level)-v(r_half))/{vend})
Chalf r_half vss {cramp}

* XOR gated by the enable and the skip
Bxor  x vss V = 0.5*(1+tanh((v(inj_en)-{vdd/2})/{vcmp}))*0.5*(1-tanh((v(skip)-{vdd/2})/{vcmp}))*(v(level)+0.5*(1+tanh((v(r_full)-0.5)/{vcmp}))
+               - 2*v(level)*0.5*(1+tanh((v(r_full)-0.5)/{vcmp})))
Bmid  m vss V = 0.5*(1+tanh((v(r_half)-0.5)/{vcmp}))

* output stages, 10 ps edges
Bpedge vss r_pulse I = {cramp/tedge}*tanh((v(x)-v(r_pulse))/{vend})
Cpedge r_pulse vss {cramp}
Bpulse pulse vss V = {vdd/2}*(1+tanh((v(r_pulse)-0.5)/{wout})/{tanh(0.5/wout)})
Btedge vss r_tap I = {cramp/tedge}*tanh((v(m)-v(r_tap))/{vend})
Ctedge r_tap vss {cramp}
Btap   tap_mid vss V = {vdd/2}*(1+tanh((v(r_tap)-0.5)/{wout})/{tanh(0.5/wout)})

* input gates
Cg_ck  ck     vss {0.5f*cfac}
Cg_ckb ckb    vss {0.5f*cfac}
Cg_en  inj_en vss {0.1f*cfac}
Cg_sk  skip   vss {0.1f*cfac}

.ends doubler
