* ----------------------------------------------------------------------------
* bb_gate.sp   Pulse counter, skip window and strobe for the bbpd
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Counter stage
* ----------------------------------------------------------------------------
* Positive-edge TSPC flop with its output fed back inverted, so q toggles on
* every rising clk. sel_b high pulls x and q low and opens their pull-ups.
* lvt throughout, because the last stage holds its state for eight pulses.

.subckt bb_toggle clk q sel_b vdd vss
Nr1    x_r     sel_b   vdd     vdd  pmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: reset gates the pull-up
Np1    x_p     q       x_r     vdd  pmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: 2.4 GHz clock at most
Np2    x       clk     x_p     vdd  pmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: 2.4 GHz clock at most
Nn1    x       q       vss     vss  nmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: 2.4 GHz clock at most
Nr2    x       sel_b   vss     vss  nmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: reset pull-down
Np3    y       clk     vdd     vdd  pmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: precharge
Nn2    y       x       y_n     vss  nmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: 2.4 GHz clock at most
Nn3    y_n     clk     vss     vss  nmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: 2.4 GHz clock at most
Nr3    q_r     sel_b   vdd     vdd  pmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: reset gates the pull-up
Np4    q       y       q_r     vdd  pmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: 2.4 GHz clock at most
Nn4    q       clk     q_n     vss  nmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: 2.4 GHz clock at most
Nn5    q_n     y       vss     vss  nmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: 2.4 GHz clock at most
Nr4    q       sel_b   vss     vss  nmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: reset pull-down
Cw_x_r      x_r      vss {0.15f*wire*cfac}
Cw_x_p      x_p      vss {0.15f*wire*cfac}
Cw_x        x        vss {0.15f*wire*cfac}
Cw_y        y        vss {0.15f*wire*cfac}
Cw_y_n      y_n      vss {0.15f*wire*cfac}
Cw_q_r      q_r      vss {0.15f*wire*cfac}
Cw_q_n      q_n      vss {0.15f*wire*cfac}
.ends bb_toggle

.subckt bb_gate tap_mid sel skip clk_bb vdd vss

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
Nsp    sel_b   sel     vdd     vdd  pmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: static input
Nsn    sel_b   sel     vss     vss  nmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: static input
Ncp    tap_b   tap_mid vdd     vdd  pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: drives the strobe NOR
Ncn    tap_b   tap_mid vss     vss  nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: drives the strobe NOR
* The counter has its own input inverter, because the TSPC clock load depends
* on the count and moved the strobe by 1 ps between the two skip parities.
Nmp    tap_c   tap_mid vdd     vdd  pmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: counter clock
Nmn    tap_c   tap_mid vss     vss  nmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: counter clock

* ----------------------------------------------------------------------------
* Pulse counter
* ----------------------------------------------------------------------------
* Ripple counter stepping at the end of every marker (tap_mid fall), so the
* first stage evaluates in the long phase. Each stage toggles on the rise of
* the one before, so it counts down: after k pulses q3..q0 holds 16 - k.
* Reset holds it at zero while sel is low.
Xcount0 tap_c q0 sel_b vdd vss bb_toggle
Xcount1 q0    q1 sel_b vdd vss bb_toggle
Xcount2 q1    q2 sel_b vdd vss bb_toggle
Xcount3 q2    q3 sel_b vdd vss bb_toggle

* ----------------------------------------------------------------------------
* Window decode
* ----------------------------------------------------------------------------
* The window is open after pulses 3 and 12 of every 16, held as 13 and 4, so
* pulses 4 and 13 are skipped, 9 and 7 pulses apart. Both states have q2 high
* and q1 low, and q3 equal to q0. Ripple passes through 13 between 12 and 11,
* well after the marker has ended, and the RC section below filters it.
Ni0p   q0_b    q0      vdd     vdd  pmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: decode input
Ni0n   q0_b    q0      vss     vss  nmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: decode input
Ni1p   q1_b    q1      vdd     vdd  pmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: decode input
Ni1n   q1_b    q1      vss     vss  nmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: decode input
Ni3p   q3_b    q3      vdd     vdd  pmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: decode input
Ni3n   q3_b    q3      vss     vss  nmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: decode input
* equal: AOI22 of q3.q0_b and q3_b.q0
Nep1   e_1     q3      vdd     vdd  pmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: settles between pulses
Nep2   e_1     q0_b    vdd     vdd  pmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: settles between pulses
Nep3   equal   q3_b    e_1     vdd  pmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: settles between pulses
Nep4   equal   q0      e_1     vdd  pmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: settles between pulses
Nen1   equal   q3      e_2     vss  nmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: settles between pulses
Nen2   e_2     q0_b    vss     vss  nmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: settles between pulses
Nen3   equal   q3_b    e_3     vss  nmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: settles between pulses
Nen4   e_3     q0      vss     vss  nmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: settles between pulses
* open_b: NAND3 of q2, q1_b and equal
Nwp1   open_b  q2      vdd     vdd  pmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: settles between pulses
Nwp2   open_b  q1_b    vdd     vdd  pmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: settles between pulses
Nwp3   open_b  equal   vdd     vdd  pmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: settles between pulses
Nwn1   open_b  q2      w_1     vss  nmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: settles between pulses
Nwn2   w_1     q1_b    w_2     vss  nmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: settles between pulses
Nwn3   w_2     equal   vss     vss  nmos_lvt  nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: settles between pulses

* ----------------------------------------------------------------------------
* Skip window
* ----------------------------------------------------------------------------
* The window opens and closes at the end of a marker. The RC section holds skip
* past the end of that pulse, so skip changes only between pulses.
Nk1p   open    open_b  vdd     vdd  pmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: drives the resistor
Nk1n   open    open_b  vss     vss  nmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: drives the resistor
Rk1    open    open_r  {50k*rfac}  $ 50k: about 35 ps of hold past the pulse at tt
Nk1c   vss     open_r  vss     vss  nmos_slvt nfin=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7  $ gate capacitor: loads the RC section
Nk2p   skip_b  open_r  vdd     vdd  pmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: restores the slow RC edge
Nk2n   skip_b  open_r  vss     vss  nmos_slvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ minimum: restores the slow RC edge
Nk3p   skip    skip_b  vdd     vdd  pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: wire and doubler input
Nk3n   skip    skip_b  vss     vss  nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: wire and doubler input

* ----------------------------------------------------------------------------
* Strobe
* ----------------------------------------------------------------------------
* The strobe is tap_mid while skip is high. skip rises long after the centre
* of the pulse before and falls long after the centre of the skipped pulse,
* so only the skipped pulse's marker passes. The NOR drives the comparator
* clocks itself, to keep the path from tap_mid short.
Ngp1   clk_1   skip_b  vdd     vdd  pmos_slvt nfin=6 l=20n asej=4.38e-15 adej=4.38e-15 psej=3.24e-7 pdej=3.24e-7  $ 6 fins: series pull-up, settles before the strobe
Ngp2   clk_n   tap_b   clk_1   vdd  pmos_slvt nfin=6 l=20n asej=4.38e-15 adej=4.38e-15 psej=3.24e-7 pdej=3.24e-7  $ 6 fins: strobe edge, next to the output
Ngn1   clk_n   tap_b   vss     vss  nmos_slvt nfin=3 l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-7 pdej=1.62e-7  $ 3 fins: ends the strobe
Ngn2   clk_n   skip_b  vss     vss  nmos_slvt nfin=3 l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-7 pdej=1.62e-7  $ 3 fins: holds clk_bb low between strobes
* Two inverters behind the NOR put the comparators' decision where an injected
* stage 1 crosses, about 37 ps after the pulse centre through the converter at tt.
Nbp1   clk_m   clk_n   vdd     vdd  pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: light load on the NOR
Nbn1   clk_m   clk_n   vss     vss  nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: light load on the NOR
Nbp2   clk_bb  clk_m   vdd     vdd  pmos_slvt nfin=6 l=20n asej=4.38e-15 adej=4.38e-15 psej=3.24e-7 pdej=3.24e-7  $ 6 fins: drives both comparator clocks
Nbn2   clk_bb  clk_m   vss     vss  nmos_slvt nfin=6 l=20n asej=4.38e-15 adej=4.38e-15 psej=3.24e-7 pdej=3.24e-7  $ 6 fins: drives both comparator clocks
* Gate load on clk_m: without it, the detuning sweep at tt with 1.2 GHz input put the
* comparators' decision 0.69% fast of the least-jitter point, where the ring crosses
* about 3.8 ps after the comparators decide. With it the same sweep reads the lead at
* DAC 503 3.76 ps later and the decision's sign change at the least-jitter point.
Nbl    vss     clk_m   vss     vss  nmos_slvt nfin=11 l=20n asej=8.03e-15 adej=8.03e-15 psej=5.94e-7 pdej=5.94e-7  $ 11 fins: about 3.8 ps of strobe delay at tt

* ----------------------------------------------------------------------------
* Local wire loads
* ----------------------------------------------------------------------------
Cw_sel_b    sel_b    vss {0.15f*wire*cfac}
Cw_tap_b    tap_b    vss {0.15f*wire*cfac}
Cw_tap_c    tap_c    vss {0.15f*wire*cfac}
Cw_q0       q0       vss {0.15f*wire*cfac}
Cw_q1       q1       vss {0.15f*wire*cfac}
Cw_q2       q2       vss {0.15f*wire*cfac}
Cw_q3       q3       vss {0.15f*wire*cfac}
Cw_q0_b     q0_b     vss {0.15f*wire*cfac}
Cw_q1_b     q1_b     vss {0.15f*wire*cfac}
Cw_q3_b     q3_b     vss {0.15f*wire*cfac}
Cw_e_1      e_1      vss {0.15f*wire*cfac}
Cw_e_2      e_2      vss {0.15f*wire*cfac}
Cw_e_3      e_3      vss {0.15f*wire*cfac}
Cw_equal    equal    vss {0.15f*wire*cfac}
Cw_open_b   open_b   vss {0.15f*wire*cfac}
Cw_w_1      w_1      vss {0.15f*wire*cfac}
Cw_w_2      w_2      vss {0.15f*wire*cfac}
Cw_open     open     vss {0.15f*wire*cfac}
Cw_open_r   open_r   vss {0.15f*wire*cfac}
Cw_skip_b   skip_b   vss {0.15f*wire*cfac}
Cw_clk_1    clk_1    vss {0.15f*wire*cfac}

Cw_clk_n  clk_n  vss {0.15f*wire*cfac}
Cw_clk_m  clk_m  vss {0.15f*wire*cfac}

.ends bb_gate
