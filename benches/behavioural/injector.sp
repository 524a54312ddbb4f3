* ----------------------------------------------------------------------------
* injector.sp   Behavioural shorting switch across ring stage 1
* ----------------------------------------------------------------------------

.subckt injector pulse node_p node_n vdd vss

.param ron   = 3k
.param vgate = 0.03

* conductance while pulse is high
Bshort node_p node_n I = (v(node_p)-v(node_n))*{1/ron}*0.5*(1+tanh((v(pulse)-{vdd/2})/{vgate}))

* gate and junction loads
Cg_pulse pulse  vss {0.25f*cfac}
Cj_p     node_p vss {0.2f*cfac}
Cj_n     node_n vss {0.2f*cfac}

.ends injector
