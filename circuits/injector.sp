* ----------------------------------------------------------------------------
* injector.sp   NMOS shorting injector across ring stage 1
* ----------------------------------------------------------------------------

.subckt injector pulse node_p node_n vdd vss

Ninj node_p pulse node_n vss nmos_slvt nfin=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7 $ 8 fins: holds lock from -4% to -1% detuning at tt

.ends injector
