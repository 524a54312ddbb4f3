* ----------------------------------------------------------------------------
* duty_detect.sp   Two-pole RC duty detector with chopper
* ----------------------------------------------------------------------------
.subckt duty_detect ck ckb chop sense_p sense_n vdd vss

* ----------------------------------------------------------------------------
* Chop select inverters
* ----------------------------------------------------------------------------
Nci_p   chopb   chop    vdd     vdd  pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum, static select
Nci_n   chopb   chop    vss     vss  nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum, static select
Nct_p   chopt   chopb   vdd     vdd  pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum, static select
Nct_n   chopt   chopb   vss     vss  nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum, static select

* ----------------------------------------------------------------------------
* Filters
* ----------------------------------------------------------------------------
* The second section has 13 times the resistance of the first so that it
* barely loads the first and both poles sit near 12 MHz.
R1p     ck      f1p     {150k*rfac}
C1p     f1p     vss     {92f*cfac}
R2p     f1p     f2p     {2meg*rfac}
C2p     f2p     vss     {5f*cfac}
R1n     ckb     f1n     {150k*rfac}
C1n     f1n     vss     {92f*cfac}
R2n     f1n     f2n     {2meg*rfac}
C2n     f2n     vss     {5f*cfac}

* ----------------------------------------------------------------------------
* Chopper
* ----------------------------------------------------------------------------
* straight pair, chop low
Nsp_n   f2p     chopb   sense_p vss  nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ 1 fin: 10 kohm is nothing next to 1 Mohm
Nsp_p   f2p     chopt   sense_p vdd  pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ pfet half keeps mid-rail on
Nsn_n   f2n     chopb   sense_n vss  nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ same as straight p
Nsn_p   f2n     chopt   sense_n vdd  pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ same as straight p
* crossed pair, chop high
Nxp_n   f2p     chopt   sense_n vss  nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ same as straight pair
Nxp_p   f2p     chopb   sense_n vdd  pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ same as straight pair
Nxn_n   f2n     chopt   sense_p vss  nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ same as straight pair
Nxn_p   f2n     chopb   sense_p vdd  pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ same as straight pair

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_chopb  chopb  vss {0.15f*wire*cfac}
Cw_chopt  chopt  vss {0.15f*wire*cfac}
Cw_f1p    f1p    vss {0.15f*wire*cfac}
Cw_f2p    f2p    vss {0.15f*wire*cfac}
Cw_f1n    f1n    vss {0.15f*wire*cfac}
Cw_f2n    f2n    vss {0.15f*wire*cfac}

.ends duty_detect
