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
* Taps
* ----------------------------------------------------------------------------
* Each filter draws about 2 uA from its tap while the tap sits at a rail. Driven
* straight from ck and ckb, whose pull-ups and pull-downs differ, the drops put
* the filters' mean 6 mV apart at 50% duty (3 codes at tt). Two equal taps drop
* the same, so the difference cancels.
Ntp1_p  tp1     ck      vdd     vdd  pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7 $ 4 fins against 3: threshold near vdd/2, as the receiver
Ntp1_n  tp1     ck      vss     vss  nmos_slvt nfin=3 l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-7 pdej=1.62e-7 $ 3 fins: see Ntp1_p
Ntp2_p  tap_p   tp1     vdd     vdd  pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: drop well under 1% of the swing into 150 kohm
Ntp2_n  tap_p   tp1     vss     vss  nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: as the pull-up
Ntn1_p  tn1     ckb     vdd     vdd  pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7 $ matches Ntp1_p
Ntn1_n  tn1     ckb     vss     vss  nmos_slvt nfin=3 l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-7 pdej=1.62e-7 $ matches Ntp1_n
Ntn2_p  tap_n   tn1     vdd     vdd  pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ matches Ntp2_p
Ntn2_n  tap_n   tn1     vss     vss  nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ matches Ntp2_n

* ----------------------------------------------------------------------------
* Filters
* ----------------------------------------------------------------------------
* The comparator's kickback returns to the taps through both resistors, so its
* mean shifts the zero in proportion to R1 + R2. With 2 Mohm and 5 fF in the
* second section, clocking at every ck_ref4 edge moved the zero 1.5 codes at tt
* against one rare decision. The second section keeps its 10 ns at 400 kohm and
* 25 fF, which cuts that path four times and loads the first section little.
R1p     tap_p   f1p     {150k*rfac}
C1p     f1p     vss     {92f*cfac}
R2p     f1p     f2p     {400k*rfac}
C2p     f2p     vss     {25f*cfac}
R1n     tap_n   f1n     {150k*rfac}
C1n     f1n     vss     {92f*cfac}
R2n     f1n     f2n     {400k*rfac}
C2n     f2n     vss     {25f*cfac}

* ----------------------------------------------------------------------------
* Chopper
* ----------------------------------------------------------------------------
* straight pair, chop low
Nsp_n   f2p     chopb   sense_p vss  nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ 1 fin: 10 kohm is small next to 400 kohm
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
Cw_tp1    tp1    vss {0.15f*wire*cfac}
Cw_tn1    tn1    vss {0.15f*wire*cfac}
Cw_tap_p  tap_p  vss {0.15f*wire*cfac}
Cw_tap_n  tap_n  vss {0.15f*wire*cfac}
Cw_f1p    f1p    vss {0.15f*wire*cfac}
Cw_f2p    f2p    vss {0.15f*wire*cfac}
Cw_f1n    f1n    vss {0.15f*wire*cfac}
Cw_f2n    f2n    vss {0.15f*wire*cfac}

.ends duty_detect
