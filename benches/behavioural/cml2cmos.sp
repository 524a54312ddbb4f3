* ----------------------------------------------------------------------------
* cml2cmos.sp   Behavioural ring-swing to rail-to-rail converter
* ----------------------------------------------------------------------------

.subckt cml2cmos in_p in_n out vdd vss

* The internal ramp runs from 0 to 1 V in tramp after each input crossing.
* The output is a tanh of the ramp that spans its middle third, which gives
* 10 ps edges 15 ps after the crossing.
.param tramp = 30p
.param cramp = 1f
.param vcmp  = 5m
.param rout  = 50
.param vend  = 0.02
.param wout  = 0.152

* comparator and ramp
Bramp vss ramp I = {cramp/tramp}*tanh((0.5*(1+tanh((v(in_p)-v(in_n))/{vcmp}))-v(ramp))/{vend})
Cramp ramp vss {cramp}

* output
* The series resistor keeps the ideal source off the lane load gates. Driven
* directly, the closed loop stopped with a timestep too small on this source.
Bout drive vss V = {vdd/2}*(1+tanh((v(ramp)-0.5)/{wout})/{tanh(0.5/wout)})
Rout drive out {rout}

* input gates
Cin_p in_p vss {0.15f*cfac}
Cin_n in_n vss {0.15f*cfac}

.ends cml2cmos
