* ----------------------------------------------------------------------------
* ring_stage.sp   Pseudo-differential ring delay stage
* ----------------------------------------------------------------------------

.subckt ring_stage in_p in_n out_p out_n vtop vdd vss

* main inverters
Np_n  out_n in_p vtop vtop pmos_slvt nfin=6 l=20n asej=4.38e-15 adej=4.38e-15 psej=3.24e-7 pdej=3.24e-7 $ 6 fins: 6.0 GHz top at ss with the clock core loads, 4 fins gave 5.3
Nn_n  out_n in_p vss  vss  nmos_slvt nfin=6 l=20n asej=4.38e-15 adej=4.38e-15 psej=3.24e-7 pdej=3.24e-7 $ matches the pfet for equal edges
Np_p  out_p in_n vtop vtop pmos_slvt nfin=6 l=20n asej=4.38e-15 adej=4.38e-15 psej=3.24e-7 pdej=3.24e-7 $ as Np_n
Nn_p  out_p in_n vss  vss  nmos_slvt nfin=6 l=20n asej=4.38e-15 adej=4.38e-15 psej=3.24e-7 pdej=3.24e-7 $ as Nn_n

* cross-coupled keepers
Nkp_n out_n out_p vtop vtop pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ a sixth of the main drive: holds the pair differential
Nkn_n out_n out_p vss  vss  nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ as Nkp_n
Nkp_p out_p out_n vtop vtop pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ as Nkp_n
Nkn_p out_p out_n vss  vss  nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ as Nkp_n

.ends ring_stage
