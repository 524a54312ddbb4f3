* ----------------------------------------------------------------------------
* ring_start.sp   Start-up hold for one ring stage
* ----------------------------------------------------------------------------
* Taken single-ended, the four stages are one loop of eight inverters, which
* has a latched state with p equal to n in every stage. From en rising (or
* power-up with en high) until sense (vtop) has been above the sense trip for
* about 7 ns, the cell pulls node_p low and node_n up to vdd, so the stage is
* held apart and the ring leaves the hold in its differential mode. Once let
* go it stays let go until en falls. Every stage carries one cell, held or
* idle, so every p node has one 4-fin nfet drain and every n node one 4-fin
* pfet drain, and the four stages stay alike. p and n nodes are not made alike
* with an off drain of the other kind, which would slow the top band 5.3% at
* ss with doubled wires, below 4.8 GHz.
* An idle cell has sense tied to vdd and en to vss.

.subckt ring_start sense en node_p node_n vdd vss

* vtop sense: a weak pfet against a stronger nfet trips low, 0.25 to 0.28 V over corners
Nsp   low    sense  vdd vdd pmos_lvt  nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ 1 fin lvt: the weak side that sets the low trip
Nsn   low    sense  vss vss nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins slvt: wins from about 0.26 V of vtop

* two inverters square the slow sense edge
Nk1p  low_b  low    vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nk1n  low_b  low    vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nk2p  sharp  low_b  vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nk2n  sharp  low_b  vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum

* release delay
* At the trip vtop is near 0.27 V, too low for every mismatch sample to leave
* the hold running; about 7 ns later it is near 0.36 V. The capacitor goes to
* vdd, so late follows a supply ramp and the hold is on from power-up.
Rd    sharp  late   {1meg*rfac}
Cd    late   vdd    {10f*cfac}

* two inverters square the delayed edge
Nk3p  late_b late   vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nk3n  late_b late   vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum

* release latch
* The ring's first cycles pull vtop back under the trip, for 7.6 ns at ss, about
* the release delay, so once released the cell stays released until en falls.
Nlk1  late   late_b lk  vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum: sinks far more than the 1 Mohm feed
Nlk2  lk     en     vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum: en low re-arms the hold
Nk4p  held   late_b vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nk4n  held   late_b vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum

* hold only while enabled, so the pull-up cannot feed the idle ring through the stage's pfet
Nap   hold_b held   vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nbp2  hold_b en     vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nan   hold_b held   mid vss nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: two in series
Nbn2  mid    en     vss vss nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: two in series
Nhp   hold   hold_b vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nhn   hold   hold_b vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum

* force devices
* Each must beat the stage's 6-fin slvt device on its node while vtop rises
* past 0.3 V before the release.
Nfp   node_p hold   vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7 $ 4 fins slvt: wins against the stage up to the release vtop
Nfn   node_n hold_b vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7 $ as Nfp


* wire loads
Cw_low    low    vss {0.15f*wire*cfac}
Cw_low_b  low_b  vss {0.15f*wire*cfac}
Cw_sharp  sharp  vss {0.15f*wire*cfac}
Cw_late   late   vss {0.15f*wire*cfac}
Cw_late_b late_b vss {0.15f*wire*cfac}
Cw_held   held   vss {0.15f*wire*cfac}
Cw_hold   hold   vss {0.15f*wire*cfac}
Cw_hold_b hold_b vss {0.15f*wire*cfac}
Cw_mid    mid    vss {0.15f*wire*cfac}
Cw_lk     lk     vss {0.15f*wire*cfac}

.ends ring_start
