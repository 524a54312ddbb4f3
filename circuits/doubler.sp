* ----------------------------------------------------------------------------
* doubler.sp   Delay-and-XOR edge doubler with injection enable
* ----------------------------------------------------------------------------

.subckt doubler ck ckb inj_en skip pulse tap_mid vdd vss

* ----------------------------------------------------------------------------
* Injection enable
* ----------------------------------------------------------------------------
Nen1p en_b inj_en vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: static input
Nen1n en_b inj_en vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: static input
Nen2p en   en_b   vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: static input
Nen2n en   en_b   vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: static input
Nskp  go   skip   vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: changes between pulses
Nskn  go   skip   vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: changes between pulses

* ----------------------------------------------------------------------------
* Delay lines
* ----------------------------------------------------------------------------
* The ck and ckb lines are identical, each with the same tap driver, so both
* input edges see the same delay. Each half is an inverter, a resistor into
* gate capacitance, and a second inverter. The resistor carries most of the
* delay because it spreads by rfac alone, while an inverter chain spreads
* about 1.8 to 1 from ss to ff and would break the 45 to 70 ps width window.

* ck line, first half
Na1p a1 ck  vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: drive resistance well below the resistor
Na1n a1 ck  vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: drive resistance well below the resistor
Ra1  a1 a1r {13.5k*rfac}  $ 13.5k: sets the pulse width, 55 ps at tt
Na1cn vss a1r vss vss nmos_slvt nfin=10 l=20n asej=7.3e-15 adej=7.3e-15 psej=5.4e-7 pdej=5.4e-7  $ gate capacitor: loads the RC section
Na1cp vdd a1r vdd vdd pmos_slvt nfin=10 l=20n asej=7.3e-15 adej=7.3e-15 psej=5.4e-7 pdej=5.4e-7  $ gate capacitor: balances the nfet capacitor over the swing
Na2p a2 a1r vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: restores the slow RC edge
Na2n a2 a1r vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: restores the slow RC edge

* ck line, second half
Na3p a3 a2  vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: drive resistance well below the resistor
Na3n a3 a2  vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: drive resistance well below the resistor
Ra3  a3 a3r {13.5k*rfac}  $ 13.5k: sets the pulse width, 55 ps at tt
Na3cn vss a3r vss vss nmos_slvt nfin=10 l=20n asej=7.3e-15 adej=7.3e-15 psej=5.4e-7 pdej=5.4e-7  $ gate capacitor: loads the RC section
Na3cp vdd a3r vdd vdd pmos_slvt nfin=10 l=20n asej=7.3e-15 adej=7.3e-15 psej=5.4e-7 pdej=5.4e-7  $ gate capacitor: balances the nfet capacitor over the swing
Na4p ck_d a3r vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: drives two XOR gates
Na4n ck_d a3r vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: drives two XOR gates

* ckb line, first half
Nb1p b1 ckb vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ matches the ck line
Nb1n b1 ckb vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ matches the ck line
Rb1  b1 b1r {13.5k*rfac}  $ matches the ck line
Nb1cn vss b1r vss vss nmos_slvt nfin=10 l=20n asej=7.3e-15 adej=7.3e-15 psej=5.4e-7 pdej=5.4e-7  $ matches the ck line
Nb1cp vdd b1r vdd vdd pmos_slvt nfin=10 l=20n asej=7.3e-15 adej=7.3e-15 psej=5.4e-7 pdej=5.4e-7  $ matches the ck line
Nb2p b2 b1r vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ matches the ck line
Nb2n b2 b1r vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ matches the ck line

* ckb line, second half
Nb3p b3 b2  vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ matches the ck line
Nb3n b3 b2  vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ matches the ck line
Rb3  b3 b3r {13.5k*rfac}  $ matches the ck line
Nb3cn vss b3r vss vss nmos_slvt nfin=10 l=20n asej=7.3e-15 adej=7.3e-15 psej=5.4e-7 pdej=5.4e-7  $ matches the ck line
Nb3cp vdd b3r vdd vdd pmos_slvt nfin=10 l=20n asej=7.3e-15 adej=7.3e-15 psej=5.4e-7 pdej=5.4e-7  $ matches the ck line
Nb4p ckb_d b3r vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ matches the ck line
Nb4n ckb_d b3r vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ matches the ck line

* ----------------------------------------------------------------------------
* Mid-line taps
* ----------------------------------------------------------------------------
* Both taps sit on the RC node of the first half, in parallel with the
* restoring inverter, so tap_mid is ck after half of the line. The ckb tap
* drives a copy of the tap_mid wire to keep the two lines equal.
Ntapp tap_mid a1r vdd vdd pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: drives the bb_gate input and wire
Ntapn tap_mid a1r vss vss nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: drives the bb_gate input and wire
Ndump dum_tap b1r vdd vdd pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ matches the tap driver
Ndumn dum_tap b1r vss vss nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ matches the tap driver
Cd_tap dum_tap vss {0.5f*wire*cfac}  $ copy of the tap_mid wire
Nduml vss dum_tap vss vss nmos_slvt nfin=10 l=20n asej=7.3e-15 adej=7.3e-15 psej=5.4e-7 pdej=5.4e-7  $ 10 fins: copy of the bb_gate input gates

* ----------------------------------------------------------------------------
* XOR of ck and its delayed copy
* ----------------------------------------------------------------------------
* Pull-up and pull-down each hold one series pair per input edge, with the
* undelayed input in the same stack position in every pair, so both edges
* see the same gate. The gate is valid only for complementary inputs, which
* ck/ckb and ck_d/ckb_d are.
Nxp1 xp1 ckb   vdd vdd pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: series pair, rising ck edge
Nxp2 xo  ck_d  xp1 vdd pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: series pair, rising ck edge
Nxp3 xp3 ck    vdd vdd pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: series pair, falling ck edge
Nxp4 xo  ckb_d xp3 vdd pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: series pair, falling ck edge
Nxn1 xo  ck    xn1 vss nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: series pair, ck high
Nxn2 xn1 ck_d  vss vss nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: series pair, ck high
Nxn3 xo  ckb   xn3 vss nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: series pair, ck low
Nxn4 xn3 ckb_d vss vss nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: series pair, ck low

* ----------------------------------------------------------------------------
* Enable gate and pulse driver
* ----------------------------------------------------------------------------
Ngp1 pb xo  vdd vdd pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: NAND pull-up, signal input
Ngp2 pb en  vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ 1 fin: enable input is static
Ngn1 pb xo  gn1 vss nmos_slvt nfin=3 l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-7 pdej=1.62e-7  $ 3 fins: series stack, signal next to the output
Ngn2 gn1 en gn2 vss nmos_slvt nfin=3 l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-7 pdej=1.62e-7  $ 3 fins: series stack
Ngp3 pb go  vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ 1 fin: skip input settles between pulses
Ngn3 gn2 go vss vss nmos_slvt nfin=3 l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-7 pdej=1.62e-7  $ 3 fins: series stack
Ndrp pulse pb vdd vdd pmos_slvt nfin=6 l=20n asej=4.38e-15 adej=4.38e-15 psej=3.24e-7 pdej=3.24e-7  $ 6 fins: sharp edges into the 16-fin injector gate
Ndrn pulse pb vss vss nmos_slvt nfin=6 l=20n asej=4.38e-15 adej=4.38e-15 psej=3.24e-7 pdej=3.24e-7  $ 6 fins: fast turn-off of the injector

* ----------------------------------------------------------------------------
* Local wire loads
* ----------------------------------------------------------------------------
Cw_en_b  en_b  vss {0.15f*wire*cfac}
Cw_en    en    vss {0.15f*wire*cfac}
Cw_a1    a1    vss {0.15f*wire*cfac}
Cw_a1r   a1r   vss {0.15f*wire*cfac}
Cw_a2    a2    vss {0.15f*wire*cfac}
Cw_a3    a3    vss {0.15f*wire*cfac}
Cw_a3r   a3r   vss {0.15f*wire*cfac}
Cw_ck_d  ck_d  vss {0.15f*wire*cfac}
Cw_b1    b1    vss {0.15f*wire*cfac}
Cw_b1r   b1r   vss {0.15f*wire*cfac}
Cw_b2    b2    vss {0.15f*wire*cfac}
Cw_b3    b3    vss {0.15f*wire*cfac}
Cw_b3r   b3r   vss {0.15f*wire*cfac}
Cw_ckb_d ckb_d vss {0.15f*wire*cfac}
Cw_xp1   xp1   vss {0.15f*wire*cfac}
Cw_xp3   xp3   vss {0.15f*wire*cfac}
Cw_xn1   xn1   vss {0.15f*wire*cfac}
Cw_xn3   xn3   vss {0.15f*wire*cfac}
Cw_xo    xo    vss {0.15f*wire*cfac}
Cw_gn1   gn1   vss {0.15f*wire*cfac}
Cw_gn2   gn2   vss {0.15f*wire*cfac}
Cw_go    go    vss {0.15f*wire*cfac}
Cw_pb    pb    vss {0.15f*wire*cfac}

.ends doubler
