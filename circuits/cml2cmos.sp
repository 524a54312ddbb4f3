* ----------------------------------------------------------------------------
* cml2cmos.sp   Ring-swing to rail-to-rail clock converter
* ----------------------------------------------------------------------------

.subckt cml2cmos in_p in_n out vdd vss

* ----------------------------------------------------------------------------
* Differential to single-ended stage
* ----------------------------------------------------------------------------
* The pair has no tail, so the mirror output y switches where in_p and in_n cross,
* whatever the ring swing, and not at an inverter threshold.
Nin_n dio   in_n  vss  vss nmos_slvt nfin=4 nf=2 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7 $ 8 fins: edge-timing mismatch, against ring load
Nin_p y     in_p  vss  vss nmos_slvt nfin=4 nf=2 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7 $ 8 fins: matches Nin_n
Nmir  dio   dio   vdd  vdd pmos_slvt nfin=4 nf=2 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7 $ 8 fins: matches the pair, mirror pole well above 4.8 GHz
Nout  y     dio   vdd  vdd pmos_slvt nfin=4 nf=2 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7 $ 8 fins: 1:1 mirror, equal y edges

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------
Nb1p  z     y     vdd  vdd pmos_slvt nfin=3 nf=1 l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-7 pdej=1.62e-7 $ 3 fins: light load on y
Nb1n  z     y     vss  vss nmos_slvt nfin=4 nf=1 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7 $ 4 fins: trip point below mid swing centres the duty on the out_swap load
Nb2p  w     z     vdd  vdd pmos_slvt nfin=3 nf=1 l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-7 pdej=1.62e-7 $ 3 fins: fanout of two
Nb2n  w     z     vss  vss nmos_slvt nfin=3 nf=1 l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-7 pdej=1.62e-7 $ 3 fins: fanout of two
Nb3p  out   w     vdd  vdd pmos_slvt nfin=4 nf=1 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7 $ 4 fins: drives the lane load
Nb3n  out   w     vss  vss nmos_slvt nfin=4 nf=1 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7 $ 4 fins: drives the lane load

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_dio dio vss {0.15f*wire*cfac}
Cw_y   y   vss {0.15f*wire*cfac}
Cw_z   z   vss {0.15f*wire*cfac}
Cw_w   w   vss {0.15f*wire*cfac}

.ends cml2cmos
