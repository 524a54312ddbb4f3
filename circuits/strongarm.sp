* ----------------------------------------------------------------------------
* strongarm.sp   StrongARM comparator with output latch
* ----------------------------------------------------------------------------

.subckt strongarm clk in_p in_n q q_b x_p x_n vdd vss

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
Nck1p clk_b clk   vdd vdd pmos_slvt nfin=2 nf=1 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: light load on the clk pin
Nck1n clk_b clk   vss vss nmos_slvt nfin=2 nf=1 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: light load on the clk pin
Nck2p clk_i clk_b vdd vdd pmos_slvt nfin=4 nf=3 l=20n asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7 $ 12 fins: drives the tail and precharge gates
Nck2n clk_i clk_b vss vss nmos_slvt nfin=4 nf=2 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7 $ 8 fins: fast precharge release

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
Ntail tail  clk_i vss  vss nmos_slvt nfin=4 nf=8 l=20n asej=2.336e-14 adej=2.336e-14 psej=1.728e-6 pdej=1.728e-6 $ 32 fins: 1 mV resolves in 75 ps at ss
Ninp  x_p   in_p  tail vss nmos_slvt nfin=4 nf=10 l=20n asej=2.92e-14 adej=2.92e-14 psej=2.16e-6 pdej=2.16e-6 $ 40 fins: pair share of offset 3.4 mV sigma
Ninn  x_n   in_n  tail vss nmos_slvt nfin=4 nf=10 l=20n asej=2.92e-14 adej=2.92e-14 psej=2.16e-6 pdej=2.16e-6 $ 40 fins: matches Ninp

* ----------------------------------------------------------------------------
* Regenerative latch
* ----------------------------------------------------------------------------
Nlatn o_n   o_p   x_p  vss nmos_slvt nfin=4 nf=3 l=20n asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7 $ 12 fins: keeps the latch share of offset small
Nlatp o_p   o_n   x_n  vss nmos_slvt nfin=4 nf=3 l=20n asej=8.76e-15 adej=8.76e-15 psej=6.48e-7 pdej=6.48e-7 $ 12 fins: matches Nlatn
Nkepn o_n   o_p   vdd  vdd pmos_slvt nfin=4 nf=2 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7 $ 8 fins: restores the winning side, small offset share
Nkepp o_p   o_n   vdd  vdd pmos_slvt nfin=4 nf=2 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7 $ 8 fins: matches Nkepn

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------
Nprop o_p   clk_i vdd  vdd pmos_slvt nfin=2 nf=2 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7 $ 4 fins: resets the outputs within the low phase
Npron o_n   clk_i vdd  vdd pmos_slvt nfin=2 nf=2 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7 $ 4 fins: matches Nprop
Nprxp x_p   clk_i vdd  vdd pmos_slvt nfin=2 nf=1 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: clears the last decision from x_p
Nprxn x_n   clk_i vdd  vdd pmos_slvt nfin=2 nf=1 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: matches Nprxp

* ----------------------------------------------------------------------------
* Output buffers and NOR set-reset latch
* ----------------------------------------------------------------------------
* The buffers keep the latch state off o_p and o_n. Driven directly, the state-dependent
* gate load of the latch put a few mV of hysteresis on the comparator.
Nbsp  set   o_n   vdd  vdd pmos_slvt nfin=2 nf=1 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: small equal load on o_n
Nbsn  set   o_n   vss  vss nmos_slvt nfin=2 nf=1 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: small equal load on o_n
Nbrp  reset o_p   vdd  vdd pmos_slvt nfin=2 nf=1 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: matches Nbsp
Nbrn  reset o_p   vss  vss nmos_slvt nfin=2 nf=1 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: matches Nbsn
Nqbp1 t_b   set   vdd  vdd pmos_slvt nfin=3 nf=1 l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-7 pdej=1.62e-7 $ 3 fins: series pull-up of a NOR
Nqbp2 q_b   q     t_b  vdd pmos_slvt nfin=3 nf=1 l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-7 pdej=1.62e-7 $ 3 fins: series pull-up of a NOR
Nqbn1 q_b   set   vss  vss nmos_slvt nfin=2 nf=1 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: clears q_b on a set
Nqbn2 q_b   q     vss  vss nmos_slvt nfin=2 nf=1 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: hold
Nqp1  t_q   reset vdd  vdd pmos_slvt nfin=3 nf=1 l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-7 pdej=1.62e-7 $ 3 fins: series pull-up of a NOR
Nqp2  q     q_b   t_q  vdd pmos_slvt nfin=3 nf=1 l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-7 pdej=1.62e-7 $ 3 fins: series pull-up of a NOR
Nqn1  q     reset vss  vss nmos_slvt nfin=2 nf=1 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: clears q on a reset
Nqn2  q     q_b   vss  vss nmos_slvt nfin=2 nf=1 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: hold

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_clk_b clk_b vss {0.15f*wire*cfac}
Cw_clk_i clk_i vss {0.15f*wire*cfac}
Cw_tail  tail  vss {0.15f*wire*cfac}
Cw_x_p   x_p   vss {0.15f*wire*cfac}
Cw_x_n   x_n   vss {0.15f*wire*cfac}
Cw_o_p   o_p   vss {0.15f*wire*cfac}
Cw_o_n   o_n   vss {0.15f*wire*cfac}
Cw_set   set   vss {0.15f*wire*cfac}
Cw_reset reset vss {0.15f*wire*cfac}
Cw_t_q   t_q   vss {0.15f*wire*cfac}
Cw_t_b   t_b   vss {0.15f*wire*cfac}

.ends strongarm
