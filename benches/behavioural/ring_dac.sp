* ----------------------------------------------------------------------------
* ring_dac.sp   Behavioural ring supply DAC
* ----------------------------------------------------------------------------

.subckt ring_dac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 ring_en vtop vdd vss

.param vlow  = 0.500
.param vspan = 0.070
.param rout  = 20
.param vbit  = 0.02

* set point from the code
Bset set vss V = 0.5*(1+tanh((v(ring_en)-{vdd/2})/{vbit}))*({vlow} + {vspan/1023}*(
+     0.5*(1+tanh((v(dac0)-{vdd/2})/{vbit}))
+ +   1*(1+tanh((v(dac1)-{vdd/2})/{vbit}))
+ +   2*(1+tanh((v(dac2)-{vdd/2})/{vbit}))
+ +   4*(1+tanh((v(dac3)-{vdd/2})/{vbit}))
+ +   8*(1+tanh((v(dac4)-{vdd/2})/{vbit}))
+ +  16*(1+tanh((v(dac5)-{vdd/2})/{vbit}))
+ +  32*(1+tanh((v(dac6)-{vdd/2})/{vbit}))
+ +  64*(1+tanh((v(dac7)-{vdd/2})/{vbit}))
+ + 128*(1+tanh((v(dac8)-{vdd/2})/{vbit}))
+ + 256*(1+tanh((v(dac9)-{vdd/2})/{vbit}))))

* regulator from vdd
* The ring current is drawn from vdd, so the supply current of a run still
* shows the ring power.
Breg vdd vtop I = (v(set)-v(vtop))/{rout}
Cdec vtop vss {50f*cfac}

* input gates
Cg_en   ring_en vss {0.1f*cfac}
Cg_dac0 dac0    vss {0.1f*cfac}
Cg_dac1 dac1    vss {0.1f*cfac}
Cg_dac2 dac2    vss {0.1f*cfac}
Cg_dac3 dac3    vss {0.1f*cfac}
Cg_dac4 dac4    vss {0.1f*cfac}
Cg_dac5 dac5    vss {0.1f*cfac}
Cg_dac6 dac6    vss {0.1f*cfac}
Cg_dac7 dac7    vss {0.1f*cfac}
Cg_dac8 dac8    vss {0.1f*cfac}
Cg_dac9 dac9    vss {0.1f*cfac}

.ends ring_dac
