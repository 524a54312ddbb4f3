* ----------------------------------------------------------------------------
* power_split_top.sp   Small typed netlist for the supply renaming
* ----------------------------------------------------------------------------

.subckt inv a y vdd vss
Np y a vdd vdd pmos_slvt nfin=1 l=20n
Nn y a vss vss nmos_slvt nfin=1 l=20n
.ends inv

* vdd ahead of the signal ports, so the pin is found by name
.subckt buf vdd a y vss
Xfirst a mid vdd vss inv
Xsecond mid y vdd vss inv
.ends buf

.subckt core a y trim0 trim1 vdd vss
Xin a b vdd vss inv $ input stage
Xbuf0 vdd b c vss buf
Xbuf1 vdd c d
+ vss buf
Xout d y vdd vss inv
Rtrim trim0 trim1 {1k*rfac}
.ends core

.subckt top a y trim0 trim1 vdd vss
Xcore a y trim0 trim1 vdd vss core
Xkeep y yk vdd vss inv
.ends top

Vdd vdd 0 {vdd}
Vlane vdd_lane 0 {vdd}
Xtop a y t0 t1 vdd 0 top
