* ----------------------------------------------------------------------------
* ring_stage.sp   Behavioural pseudo-differential ring delay stage
* ----------------------------------------------------------------------------

.subckt ring_stage in_p in_n out_p out_n vtop vdd vss

* The drive current goes with the square of vtop, so the stage delay falls
* as vtop rises. A drive linear in vtop would cancel against the swing, which
* is also vtop, and leave the frequency flat.
.param idrive = 60u
.param vnom   = 0.55
.param keep   = 0.3
.param vin    = 0.05
.param vsat   = 0.08
.param cnode  = 1.2f
.param cgate  = 0.45f

* main inverters
Bn_up  vtop  out_n I = {idrive/(vnom*vnom)}*v(vtop)*v(vtop)*0.5*(1-tanh((v(in_p)-0.5*v(vtop))/{vin}))*tanh((v(vtop)-v(out_n))/{vsat})
Bn_dn  out_n vss   I = {idrive/(vnom*vnom)}*v(vtop)*v(vtop)*0.5*(1+tanh((v(in_p)-0.5*v(vtop))/{vin}))*tanh(v(out_n)/{vsat})
Bp_up  vtop  out_p I = {idrive/(vnom*vnom)}*v(vtop)*v(vtop)*0.5*(1-tanh((v(in_n)-0.5*v(vtop))/{vin}))*tanh((v(vtop)-v(out_p))/{vsat})
Bp_dn  out_p vss   I = {idrive/(vnom*vnom)}*v(vtop)*v(vtop)*0.5*(1+tanh((v(in_n)-0.5*v(vtop))/{vin}))*tanh(v(out_p)/{vsat})

* cross-coupled keepers
Bkn_up vtop  out_n I = {keep*idrive/(vnom*vnom)}*v(vtop)*v(vtop)*0.5*(1-tanh((v(out_p)-0.5*v(vtop))/{vin}))*tanh((v(vtop)-v(out_n))/{vsat})
Bkn_dn out_n vss   I = {keep*idrive/(vnom*vnom)}*v(vtop)*v(vtop)*0.5*(1+tanh((v(out_p)-0.5*v(vtop))/{vin}))*tanh(v(out_n)/{vsat})
Bkp_up vtop  out_p I = {keep*idrive/(vnom*vnom)}*v(vtop)*v(vtop)*0.5*(1-tanh((v(out_n)-0.5*v(vtop))/{vin}))*tanh((v(vtop)-v(out_p))/{vsat})
Bkp_dn out_p vss   I = {keep*idrive/(vnom*vnom)}*v(vtop)*v(vtop)*0.5*(1+tanh((v(out_n)-0.5*v(vtop))/{vin}))*tanh(v(out_p)/{vsat})

* output nodes and input gates
* The leaks give the outputs a DC path while ring_en is low and every drive
* is off, so the matrix stays regular.
Cout_n  out_n vss {cnode*cfac}
Cout_p  out_p vss {cnode*cfac}
Rleak_n out_n vss {10meg*rfac}
Rleak_p out_p vss {10meg*rfac}
Cin_p  in_p  vss {cgate*cfac}
Cin_n  in_n  vss {cgate*cfac}

.ends ring_stage
