* ----------------------------------------------------------------------------
* out_swap.sp   Output polarity swap after the converters
* ----------------------------------------------------------------------------

.subckt out_swap c0 c90 c180 c270 swap ck0 ck90 ck180 ck270 vdd vss

* ----------------------------------------------------------------------------
* Select inverters
* ----------------------------------------------------------------------------
Nsb_p swap_b swap   vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum: static input
Nsb_n swap_b swap   vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum: static input
Nsi_p swap_i swap_b vdd vdd pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: drives eight select gates
Nsi_n swap_i swap_b vss vss nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: drives eight select gates
Nsc_p swap_c swap_i vdd vdd pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: drives eight select gates
Nsc_n swap_c swap_i vss vss nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: drives eight select gates

* ----------------------------------------------------------------------------
* Muxes
* ----------------------------------------------------------------------------
* Each output is two tri-state inverters into one output inverter. The
* straight input is on with swap low (swap_c high), the crossed input with
* swap high. Both paths have the same stack, so the swap costs no skew.
Xm0   c0   c180 swap_c swap_i ck0   vdd vss out_swap_mux
Xm180 c180 c0   swap_c swap_i ck180 vdd vss out_swap_mux
Xm90  c90  c270 swap_c swap_i ck90  vdd vss out_swap_mux
Xm270 c270 c90  swap_c swap_i ck270 vdd vss out_swap_mux

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_swap_b swap_b vss {0.15f*wire*cfac}
Cw_swap_i swap_i vss {0.15f*wire*cfac}
Cw_swap_c swap_c vss {0.15f*wire*cfac}

.ends out_swap

.subckt out_swap_mux straight crossed on_straight on_crossed out vdd vss
Nap1 a1 straight    vdd vdd pmos_slvt nfin=5 l=20n asej=3.65e-15 adej=3.65e-15 psej=2.7e-7 pdej=2.7e-7 $ 5 fins: evens the stack's rise and fall into the output inverter
Nap2 m  on_crossed  a1  vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7 $ 4 fins: off when crossed is on
Nan2 m  on_straight a2  vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7 $ 4 fins: on with the straight path
Nan1 a2 straight    vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7 $ 4 fins: series stack at 4.8 GHz
Nbp1 b1 crossed     vdd vdd pmos_slvt nfin=5 l=20n asej=3.65e-15 adej=3.65e-15 psej=2.7e-7 pdej=2.7e-7 $ as Nap1
Nbp2 m  on_straight b1  vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7 $ as Nap2, for the crossed path
Nbn2 m  on_crossed  b2  vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7 $ as Nan2, for the crossed path
Nbn1 b2 crossed     vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7 $ as Nan1
Nop  out m          vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7 $ 4 fins: drives the lane load
Non  out m          vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7 $ 4 fins: drives the lane load
Cw_a1 a1 vss {0.15f*wire*cfac}
Cw_a2 a2 vss {0.15f*wire*cfac}
Cw_b1 b1 vss {0.15f*wire*cfac}
Cw_b2 b2 vss {0.15f*wire*cfac}
Cw_m  m  vss {0.15f*wire*cfac}
.ends out_swap_mux
