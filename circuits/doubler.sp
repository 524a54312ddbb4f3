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
* The ck and ckb lines are identical, each with the same mid-line load, so
* both input edges see the same delay. The first half is shorter than the
* second, so the centre marker leads the pulse centre by the detector's own
* clock delay less the converter delay. Each half is an inverter, a resistor into
* gate capacitance, and a second inverter. The resistor carries most of the
* delay because it spreads by rfac alone, while an inverter chain spreads
* about 1.8 to 1 from ss to ff.

* ck line, first half
Na1p a1 ck  vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: drive resistance well below the resistor
Na1n a1 ck  vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: drive resistance well below the resistor
Ra1  a1 a1r {17.2k*rfac}  $ 17.2k: puts the strobe where an injected stage 1 crosses
Na1cn vss a1r vss vss nmos_slvt nfin=10 l=20n asej=7.3e-15 adej=7.3e-15 psej=5.4e-7 pdej=5.4e-7  $ gate capacitor: loads the RC section
Na1cp vdd a1r vdd vdd pmos_slvt nfin=10 l=20n asej=7.3e-15 adej=7.3e-15 psej=5.4e-7 pdej=5.4e-7  $ gate capacitor: balances the nfet capacitor over the swing
Na2p a2 a1r vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: restores the slow RC edge, drives the centre marker
Na2n a2 a1r vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: restores the slow RC edge, drives the centre marker

* ck line, second half
Na3p a3 a2  vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: drive resistance well below the resistor
Na3n a3 a2  vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: drive resistance well below the resistor
Ra3  a3 a3r {0.8k*rfac}  $ 0.8k: Ra1 plus Ra3 sets the pulse width, 38 ps at tt
Na3cn vss a3r vss vss nmos_slvt nfin=10 l=20n asej=7.3e-15 adej=7.3e-15 psej=5.4e-7 pdej=5.4e-7  $ gate capacitor: loads the RC section
Na3cp vdd a3r vdd vdd pmos_slvt nfin=10 l=20n asej=7.3e-15 adej=7.3e-15 psej=5.4e-7 pdej=5.4e-7  $ gate capacitor: balances the nfet capacitor over the swing
Na4p ck_d a3r vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: drives two XOR gates
Na4n ck_d a3r vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: drives two XOR gates

* ckb line, first half
Nb1p b1 ckb vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ matches the ck line
Nb1n b1 ckb vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ matches the ck line
Rb1  b1 b1r {17.2k*rfac}  $ matches the ck line
Nb1cn vss b1r vss vss nmos_slvt nfin=10 l=20n asej=7.3e-15 adej=7.3e-15 psej=5.4e-7 pdej=5.4e-7  $ matches the ck line
Nb1cp vdd b1r vdd vdd pmos_slvt nfin=10 l=20n asej=7.3e-15 adej=7.3e-15 psej=5.4e-7 pdej=5.4e-7  $ matches the ck line
Nb2p b2 b1r vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ matches the ck line
Nb2n b2 b1r vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ matches the ck line

* ckb line, second half
Nb3p b3 b2  vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ matches the ck line
Nb3n b3 b2  vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ matches the ck line
Rb3  b3 b3r {0.8k*rfac}  $ matches the ck line
Nb3cn vss b3r vss vss nmos_slvt nfin=10 l=20n asej=7.3e-15 adej=7.3e-15 psej=5.4e-7 pdej=5.4e-7  $ matches the ck line
Nb3cp vdd b3r vdd vdd pmos_slvt nfin=10 l=20n asej=7.3e-15 adej=7.3e-15 psej=5.4e-7 pdej=5.4e-7  $ matches the ck line
Nb4p ckb_d b3r vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ matches the ck line
Nb4n ckb_d b3r vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ matches the ck line

* marker extension, ck line
Na5p a5 ck_d vdd vdd pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: light load on ck_d
Na5n a5 ck_d vss vss nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: light load on ck_d
Ra5  a5 a5r {18.6k*rfac}  $ 18.6k: marker about 55 ps wide at tt
Na5c vss a5r vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ gate capacitor: loads the RC section
Na6p ck_dd a5r vdd vdd pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: drives one XOR
Na6n ck_dd a5r vss vss nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: drives one XOR

* marker extension, ckb line
Nb5p b5 ckb_d vdd vdd pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ matches the ck line
Nb5n b5 ckb_d vss vss nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ matches the ck line
Rb5  b5 b5r {18.6k*rfac}  $ matches the ck line
Nb5c vss b5r vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ matches the ck line
Nb6p ckb_dd b5r vdd vdd pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ matches the ck line
Nb6n ckb_dd b5r vss vss nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ matches the ck line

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
* Centre marker
* ----------------------------------------------------------------------------
* A copy of the pulse XOR compares the mid-line nodes a2 and b2 with the
* extended line ck_dd and ckb_dd. tap_mid rises when the edge reaches the
* middle of the line, through the same pull-up pairs as the pulse's rising
* edge, so its rising edge marks the pulse centre for both input edges. Its
* width comes from the extension, because a marker of half the pulse width
* does not reach full swing at the bb_gate input.
Ntp1 tp1 b2 vdd vdd pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ copy of the pulse XOR
Ntp2 tap_mid ck_dd tp1 vdd pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ copy of the pulse XOR
Ntp3 tp3 a2 vdd vdd pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ copy of the pulse XOR
Ntp4 tap_mid ckb_dd tp3 vdd pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ copy of the pulse XOR
Ntn1 tap_mid a2 tn1 vss nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ copy of the pulse XOR
Ntn2 tn1 ck_dd vss vss nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ copy of the pulse XOR
Ntn3 tap_mid b2 tn3 vss nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ copy of the pulse XOR
Ntn4 tn3 ckb_dd vss vss nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ copy of the pulse XOR

* ----------------------------------------------------------------------------
* Enable gate and pulse driver
* ----------------------------------------------------------------------------
Ngp1 pb xo  vdd vdd pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: NAND pull-up, signal input
Ngp2 pb en  vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ 1 fin: enable input is static
Ngn1 pb xo  gn1 vss nmos_slvt nfin=3 l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-7 pdej=1.62e-7  $ 3 fins: series stack, signal next to the output
Ngn2 gn1 en gn2 vss nmos_slvt nfin=3 l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-7 pdej=1.62e-7  $ 3 fins: series stack
Ngp3 pb go  vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ 1 fin: skip input settles between pulses
Ngn3 gn2 go vss vss nmos_slvt nfin=3 l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-7 pdej=1.62e-7  $ 3 fins: series stack
Ndrp pulse pb vdd vdd pmos_slvt nfin=6 l=20n asej=4.38e-15 adej=4.38e-15 psej=3.24e-7 pdej=3.24e-7  $ 6 fins: sharp edges into the 8-fin injector gate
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
Cw_a5    a5    vss {0.15f*wire*cfac}
Cw_a5r   a5r   vss {0.15f*wire*cfac}
Cw_ck_dd ck_dd vss {0.15f*wire*cfac}
Cw_b5    b5    vss {0.15f*wire*cfac}
Cw_b5r   b5r   vss {0.15f*wire*cfac}
Cw_ckb_dd ckb_dd vss {0.15f*wire*cfac}
Cw_tp1   tp1   vss {0.15f*wire*cfac}
Cw_tp3   tp3   vss {0.15f*wire*cfac}
Cw_tn1   tn1   vss {0.15f*wire*cfac}
Cw_tn3   tn3   vss {0.15f*wire*cfac}

.ends doubler
