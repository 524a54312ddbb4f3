* ----------------------------------------------------------------------------
* bb_gate.sp   One-in-eight pulse select for the bang-bang clock
* ----------------------------------------------------------------------------

.subckt bb_gate tap_mid sel skip clk_bb vdd vss

* ----------------------------------------------------------------------------
* Select input
* ----------------------------------------------------------------------------
* Only the inverted select is used: sel_b high is the divider reset.
Nsp sel_b sel vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: static input
Nsn sel_b sel vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: static input

* ----------------------------------------------------------------------------
* Divider clock
* ----------------------------------------------------------------------------
* The divider steps on the falling edge of tap_mid, so its outputs settle
* half a cycle before the tap_mid rising edge that they gate.
Ncp tap_b tap_mid vdd vdd pmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: light load on tap_mid
Ncn tap_b tap_mid vss vss nmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: light load on tap_mid

* ----------------------------------------------------------------------------
* First divide-by-2 with reset, clocked by tap_b
* ----------------------------------------------------------------------------
* Reset pulls xa and qa low and opens their pull-ups, so the stage holds a
* known state without a fight for as long as sel is low.
NAr1 xa_r  sel_b vdd   vdd pmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: reset gates the pull-up
NAp1 xa_p  qa    xa_r  vdd pmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: 1.2 GHz tap at most
NAp2 xa    tap_b xa_p  vdd pmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: 1.2 GHz tap at most
NAn1 xa    qa    vss   vss nmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: 1.2 GHz tap at most
NAr2 xa    sel_b vss   vss nmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: reset pull-down
NAp3 ya    tap_b vdd   vdd pmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: precharge
NAn2 ya    xa    ya_n  vss nmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: 1.2 GHz tap at most
NAn3 ya_n  tap_b vss   vss nmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: 1.2 GHz tap at most
NAr3 qa_r  sel_b vdd   vdd pmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: reset gates the pull-up
NAp4 qa    ya    qa_r  vdd pmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: 1.2 GHz tap at most
NAn4 qa    tap_b qa_n  vss nmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: 1.2 GHz tap at most
NAn5 qa_n  ya    vss   vss nmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: 1.2 GHz tap at most
NAr4 qa    sel_b vss   vss nmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: reset pull-down

* ----------------------------------------------------------------------------
* Second divide-by-2 with reset, clocked by qa
* ----------------------------------------------------------------------------
NBr1 xb_r  sel_b vdd   vdd pmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: reset gates the pull-up
NBp1 xb_p  qb    xb_r  vdd pmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: half the tap rate
NBp2 xb    qa    xb_p  vdd pmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: half the tap rate
NBn1 xb    qb    vss   vss nmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: half the tap rate
NBr2 xb    sel_b vss   vss nmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: reset pull-down
NBp3 yb    qa    vdd   vdd pmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: precharge
NBn2 yb    xb    yb_n  vss nmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: half the tap rate
NBn3 yb_n  qa    vss   vss nmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: half the tap rate
NBr3 qb_r  sel_b vdd   vdd pmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: reset gates the pull-up
NBp4 qb    yb    qb_r  vdd pmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: half the tap rate
NBn4 qb    qa    qb_n  vss nmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: half the tap rate
NBn5 qb_n  yb    vss   vss nmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: half the tap rate
NBr4 qb    sel_b vss   vss nmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: reset pull-down

* ----------------------------------------------------------------------------
* Pulse width delay
* ----------------------------------------------------------------------------
* late is tap_mid inverted and delayed by about 140 ps. The resistors carry
* most of the delay to keep the clk_bb width inside 100 to 200 ps at every
* corner.
Nl1p l1   tap_mid vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8   $ minimum: light load on tap_mid
Nl1n l1   tap_mid vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8   $ minimum: light load on tap_mid
Rl1  l1   l1r {100k*rfac}  $ 100k: 145 ps clk_bb width at tt
Nl1c vss  l1r   vss vss nmos_slvt nfin=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7  $ gate capacitor: loads the RC section
Nl2p l2   l1r   vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8   $ minimum: restores the slow RC edge
Nl2n l2   l1r   vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8   $ minimum: restores the slow RC edge
Rl2  l2   l2r {100k*rfac}  $ 100k: 145 ps clk_bb width at tt
Nl2c vss  l2r   vss vss nmos_slvt nfin=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7  $ gate capacitor: loads the RC section
Nl3p late l2r   vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8   $ minimum: restores the slow RC edge
Nl3n late l2r   vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8   $ minimum: restores the slow RC edge

* ----------------------------------------------------------------------------
* Pulse gate and driver
* ----------------------------------------------------------------------------
* tap_mid sits next to the output of the NAND stack, so only its edge sets
* the clk_bb rising time. The others are settled long before it.
Ngp1 gate_b tap_mid vdd    vdd pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: ends the pulse on the tap_mid fall
Ngp2 gate_b late    vdd    vdd pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: ends the pulse on late
Ngp3 gate_b qa      vdd    vdd pmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8   $ minimum: window changes with tap_mid low
Ngp4 gate_b qb      vdd    vdd pmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8   $ minimum: window changes with tap_mid low
Ngn1 gate_b tap_mid gate_1 vss nmos_slvt nfin=5 l=20n asej=3.65e-15 adej=3.65e-15 psej=2.7e-7  pdej=2.7e-7   $ 5 fins: aligns clk_bb with the pulse centre at tt
Ngn2 gate_1 late    gate_2 vss nmos_slvt nfin=5 l=20n asej=3.65e-15 adej=3.65e-15 psej=2.7e-7  pdej=2.7e-7   $ 5 fins: same stack width
Ngn3 gate_2 qa      gate_3 vss nmos_slvt nfin=5 l=20n asej=3.65e-15 adej=3.65e-15 psej=2.7e-7  pdej=2.7e-7   $ 5 fins: same stack width
Ngn4 gate_3 qb      vss    vss nmos_slvt nfin=5 l=20n asej=3.65e-15 adej=3.65e-15 psej=2.7e-7  pdej=2.7e-7   $ 5 fins: same stack width
Ndp  clk_bb gate_b  vdd    vdd pmos_slvt nfin=6 l=20n asej=4.38e-15 adej=4.38e-15 psej=3.24e-7 pdej=3.24e-7  $ 6 fins: 2 fF of comparator clock inputs
Ndn  clk_bb gate_b  vss    vss nmos_slvt nfin=6 l=20n asej=4.38e-15 adej=4.38e-15 psej=3.24e-7 pdej=3.24e-7  $ 6 fins: 2 fF of comparator clock inputs

* ----------------------------------------------------------------------------
* Skip output
* ----------------------------------------------------------------------------
* Interim: held low, so no pulse is skipped yet.
Nkp skip vdd vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: tie-low
Nkn skip vdd vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ minimum: tie-low

* ----------------------------------------------------------------------------
* Local wire loads
* ----------------------------------------------------------------------------
Cw_sel_b  sel_b  vss {0.15f*wire*cfac}
Cw_tap_b  tap_b  vss {0.15f*wire*cfac}
Cw_xa_r   xa_r   vss {0.15f*wire*cfac}
Cw_xa_p   xa_p   vss {0.15f*wire*cfac}
Cw_xa     xa     vss {0.15f*wire*cfac}
Cw_ya     ya     vss {0.15f*wire*cfac}
Cw_ya_n   ya_n   vss {0.15f*wire*cfac}
Cw_qa_r   qa_r   vss {0.15f*wire*cfac}
Cw_qa     qa     vss {0.15f*wire*cfac}
Cw_qa_n   qa_n   vss {0.15f*wire*cfac}
Cw_xb_r   xb_r   vss {0.15f*wire*cfac}
Cw_xb_p   xb_p   vss {0.15f*wire*cfac}
Cw_xb     xb     vss {0.15f*wire*cfac}
Cw_yb     yb     vss {0.15f*wire*cfac}
Cw_yb_n   yb_n   vss {0.15f*wire*cfac}
Cw_qb_r   qb_r   vss {0.15f*wire*cfac}
Cw_qb     qb     vss {0.15f*wire*cfac}
Cw_qb_n   qb_n   vss {0.15f*wire*cfac}
Cw_l1     l1     vss {0.15f*wire*cfac}
Cw_l1r    l1r    vss {0.15f*wire*cfac}
Cw_l2     l2     vss {0.15f*wire*cfac}
Cw_l2r    l2r    vss {0.15f*wire*cfac}
Cw_late   late   vss {0.15f*wire*cfac}
Cw_gate_b gate_b vss {0.15f*wire*cfac}
Cw_gate_1 gate_1 vss {0.15f*wire*cfac}
Cw_gate_2 gate_2 vss {0.15f*wire*cfac}
Cw_gate_3 gate_3 vss {0.15f*wire*cfac}

.ends bb_gate
