* ----------------------------------------------------------------------------
* ring_dac.sp   10-bit ring starving DAC with reference
* ----------------------------------------------------------------------------

.subckt ring_dac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 ring_en vtop vdd vss

* ----------------------------------------------------------------------------
* Enable and reference
* ----------------------------------------------------------------------------

* enable inverters
Nie_p  en_b  ring_en vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum: static input
Nie_n  en_b  ring_en vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Noe_p  en    en_b    vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Noe_n  en    en_b    vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum

* resistor reference
* The lower diode is 76 fins, not 64, so the lower five bits sum slightly
* short of bit 5 at every corner and every carry stays monotonic.
* Rref sets every source of the DAC and the main one together, so the DAC span
* keeps its share of the ring current. 52k gives 6.20 GHz at the top band at ss
* and 4.82 GHz there with doubled wire loads, with the start-up hold's 4-fin
* drain on every ring node.
Rref   vdd   ref_top {52k*rfac}
Nen    ref_top en nbias vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7 $ slvt 4 fins: rvt 2 fins starved the reference at ss
Nrn    nbias nbias vss vss nmos_lvt nfin=4 l=100n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7 $ 4 fins at 100 nm: about 1.5 uA a fin

* mirror to the pfet biases
Nmh    pbias    nbias vss vss nmos_lvt nfin=2 l=100n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: feeds the upper bias diode
Nml    pbias_lo nbias vss vss nmos_lvt nfin=1 l=100n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ 1 fin: half the upper feed into the lower diode
Nrp    pbias    pbias    vdd vdd pmos_lvt nfin=4 l=100n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7 $ 4 fins: upper unit about 0.6 uA a fin
Nrp_lo pbias_lo pbias_lo vdd vdd pmos_lvt nfin=19 nf=4 l=100n asej=5.55e-14 adej=5.55e-14 psej=4.1e-06 pdej=4.1e-06 $ 76 fins: lower unit just under 1/32 of the upper unit

* pull-ups while disabled
Npu    pbias    en vdd vdd pmos_rvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ shuts every upper source when ring_en is low
Npu_lo pbias_lo en vdd vdd pmos_rvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ shuts every lower source when ring_en is low

* ----------------------------------------------------------------------------
* Main source, dump node and decoupling
* ----------------------------------------------------------------------------

Nmain  vtop pbias vdd vdd pmos_lvt nfin=41 nf=3 l=100n asej=8.98e-14 adej=8.98e-14 psej=6.64e-06 pdej=6.64e-06 $ 123 fins: DAC full scale is 25% of this current

* An off bit steers its current into dump instead of letting its source drain
* rise to vdd. A bit that turns on then finds its drain near vtop and releases
* almost no stored charge into the ring. The standing current keeps the dump
* level from following the code.
Nstand dump pbias vdd vdd pmos_lvt nfin=76 l=100n asej=5.55e-14 adej=5.55e-14 psej=4.1e-06 pdej=4.1e-06 $ standing current: holds dump steady over the code
Ndump  vss  vss   dump dump pmos_slvt nfin=6 l=20n asej=4.38e-15 adej=4.38e-15 psej=3.24e-07 pdej=3.24e-07 $ 6 fins: centres dump on vtop between codes 255 and 512

* decoupling
* Ideal capacitors, because the kit has no capacitor device. A code change
* still settles to 90% in about 0.6 ns at ss.
Cd_vtop     vtop     vss {50f*cfac}
Cd_pbias    pbias    vdd {200f*cfac}
Cd_pbias_lo pbias_lo vdd {50f*cfac}
Cd_dump     dump     vss {100f*cfac}

* ----------------------------------------------------------------------------
* DAC branches
* ----------------------------------------------------------------------------

* bit 0
Nid0_p  sel0_b dac0 vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum: static input
Nid0_n  sel0_b dac0 vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nis0_p  sel0   sel0_b vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum: drives the dump switch
Nis0_n  sel0   sel0_b vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum
Nsrc0   cell0 pbias_lo vdd vdd pmos_lvt nfin=1 l=100n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ 1 fin on the lower bias: one LSB
Nsw0    vtop sel0_b cell0 vdd pmos_rvt nfin=1 l=40n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ rvt 40 nm: off leakage well under one LSB
Ndm0    dump sel0 cell0 vdd pmos_rvt nfin=1 l=40n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ as Nsw0: equal drop in either state

* bit 1
Nid1_p  sel1_b dac1 vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nid1_n  sel1_b dac1 vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nis1_p  sel1   sel1_b vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum: drives the dump switch
Nis1_n  sel1   sel1_b vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum
Nsrc1   cell1 pbias_lo vdd vdd pmos_lvt nfin=2 l=100n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ 2 fins: binary weight
Nsw1    vtop sel1_b cell1 vdd pmos_rvt nfin=1 l=40n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ rvt 40 nm: off leakage well under one LSB
Ndm1    dump sel1 cell1 vdd pmos_rvt nfin=1 l=40n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ as Nsw1: equal drop in either state

* bit 2
Nid2_p  sel2_b dac2 vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nid2_n  sel2_b dac2 vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nis2_p  sel2   sel2_b vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum: drives the dump switch
Nis2_n  sel2   sel2_b vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum
Nsrc2   cell2 pbias_lo vdd vdd pmos_lvt nfin=4 l=100n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ 4 fins: binary weight
Nsw2    vtop sel2_b cell2 vdd pmos_rvt nfin=1 l=40n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ rvt 40 nm: off leakage well under one LSB
Ndm2    dump sel2 cell2 vdd pmos_rvt nfin=1 l=40n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ as Nsw2: equal drop in either state

* bit 3
Nid3_p  sel3_b dac3 vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nid3_n  sel3_b dac3 vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nis3_p  sel3   sel3_b vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum: drives the dump switch
Nis3_n  sel3   sel3_b vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum
Nsrc3   cell3 pbias_lo vdd vdd pmos_lvt nfin=8 l=100n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ 8 fins: binary weight
Nsw3    vtop sel3_b cell3 vdd pmos_rvt nfin=1 l=40n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ rvt 40 nm: off leakage well under one LSB
Ndm3    dump sel3 cell3 vdd pmos_rvt nfin=1 l=40n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ as Nsw3: equal drop in either state

* bit 4
Nid4_p  sel4_b dac4 vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nid4_n  sel4_b dac4 vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nis4_p  sel4   sel4_b vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum: drives the dump switch
Nis4_n  sel4   sel4_b vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum
Nsrc4   cell4 pbias_lo vdd vdd pmos_lvt nfin=16 l=100n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07 $ 16 fins: binary weight
Nsw4    vtop sel4_b cell4 vdd pmos_rvt nfin=1 l=40n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ rvt 40 nm: off leakage well under one LSB
Ndm4    dump sel4 cell4 vdd pmos_rvt nfin=1 l=40n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ as Nsw4: equal drop in either state

* bit 5
Nid5_p  sel5_b dac5 vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nid5_n  sel5_b dac5 vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nis5_p  sel5   sel5_b vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum: drives the dump switch
Nis5_n  sel5   sel5_b vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum
Nsrc5   cell5 pbias vdd vdd pmos_lvt nfin=1 l=100n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ 1 fin on the upper bias: 32 LSB
Nsw5    vtop sel5_b cell5 vdd pmos_rvt nfin=1 l=40n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ rvt 40 nm: off leakage well under one LSB
Ndm5    dump sel5 cell5 vdd pmos_rvt nfin=1 l=40n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ as Nsw5: equal drop in either state

* bit 6
Nid6_p  sel6_b dac6 vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nid6_n  sel6_b dac6 vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nis6_p  sel6   sel6_b vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum: drives the dump switch
Nis6_n  sel6   sel6_b vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum
Nsrc6   cell6 pbias vdd vdd pmos_lvt nfin=2 l=100n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ 2 fins: binary weight
Nsw6    vtop sel6_b cell6 vdd pmos_rvt nfin=1 l=40n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ rvt 40 nm: off leakage well under one LSB
Ndm6    dump sel6 cell6 vdd pmos_rvt nfin=1 l=40n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ as Nsw6: equal drop in either state

* bit 7
Nid7_p  sel7_b dac7 vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nid7_n  sel7_b dac7 vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nis7_p  sel7   sel7_b vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum: drives the dump switch
Nis7_n  sel7   sel7_b vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum
Nsrc7   cell7 pbias vdd vdd pmos_lvt nfin=4 l=100n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ 4 fins: binary weight
Nsw7    vtop sel7_b cell7 vdd pmos_rvt nfin=2 l=40n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ 2 fins: keeps the bit source saturated
Ndm7    dump sel7 cell7 vdd pmos_rvt nfin=2 l=40n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ as Nsw7: equal drop in either state

* bit 8
Nid8_p  sel8_b dac8 vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nid8_n  sel8_b dac8 vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nis8_p  sel8   sel8_b vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum: drives the dump switch
Nis8_n  sel8   sel8_b vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum
Nsrc8   cell8 pbias vdd vdd pmos_lvt nfin=8 l=100n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ 8 fins: binary weight
Nsw8    vtop sel8_b cell8 vdd pmos_rvt nfin=4 l=40n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ 4 fins: keeps the bit source saturated
Ndm8    dump sel8 cell8 vdd pmos_rvt nfin=4 l=40n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ as Nsw8: equal drop in either state

* bit 9
Nid9_p  sel9_b dac9 vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nid9_n  sel9_b dac9 vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8 $ minimum
Nis9_p  sel9   sel9_b vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum: drives the dump switch
Nis9_n  sel9   sel9_b vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum
Nsrc9   cell9 pbias vdd vdd pmos_lvt nfin=16 l=100n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07 $ 16 fins: binary weight
Nsw9    vtop sel9_b cell9 vdd pmos_rvt nfin=8 l=40n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ 8 fins: keeps the bit source saturated
Ndm9    dump sel9 cell9 vdd pmos_rvt nfin=8 l=40n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ as Nsw9: equal drop in either state

* wire loads
Cw_en_b     en_b     vss {0.15f*wire*cfac}
Cw_en       en       vss {0.15f*wire*cfac}
Cw_ref_top  ref_top  vss {0.15f*wire*cfac}
Cw_nbias    nbias    vss {0.15f*wire*cfac}
Cw_pbias    pbias    vss {0.15f*wire*cfac}
Cw_pbias_lo pbias_lo vss {0.15f*wire*cfac}
Cw_dump     dump     vss {0.15f*wire*cfac}
Cw_sel0_b   sel0_b  vss {0.15f*wire*cfac}
Cw_sel0     sel0    vss {0.15f*wire*cfac}
Cw_cell0    cell0   vss {0.15f*wire*cfac}
Cw_sel1_b   sel1_b  vss {0.15f*wire*cfac}
Cw_sel1     sel1    vss {0.15f*wire*cfac}
Cw_cell1    cell1   vss {0.15f*wire*cfac}
Cw_sel2_b   sel2_b  vss {0.15f*wire*cfac}
Cw_sel2     sel2    vss {0.15f*wire*cfac}
Cw_cell2    cell2   vss {0.15f*wire*cfac}
Cw_sel3_b   sel3_b  vss {0.15f*wire*cfac}
Cw_sel3     sel3    vss {0.15f*wire*cfac}
Cw_cell3    cell3   vss {0.15f*wire*cfac}
Cw_sel4_b   sel4_b  vss {0.15f*wire*cfac}
Cw_sel4     sel4    vss {0.15f*wire*cfac}
Cw_cell4    cell4   vss {0.15f*wire*cfac}
Cw_sel5_b   sel5_b  vss {0.15f*wire*cfac}
Cw_sel5     sel5    vss {0.15f*wire*cfac}
Cw_cell5    cell5   vss {0.15f*wire*cfac}
Cw_sel6_b   sel6_b  vss {0.15f*wire*cfac}
Cw_sel6     sel6    vss {0.15f*wire*cfac}
Cw_cell6    cell6   vss {0.15f*wire*cfac}
Cw_sel7_b   sel7_b  vss {0.15f*wire*cfac}
Cw_sel7     sel7    vss {0.15f*wire*cfac}
Cw_cell7    cell7   vss {0.15f*wire*cfac}
Cw_sel8_b   sel8_b  vss {0.15f*wire*cfac}
Cw_sel8     sel8    vss {0.15f*wire*cfac}
Cw_cell8    cell8   vss {0.15f*wire*cfac}
Cw_sel9_b   sel9_b  vss {0.15f*wire*cfac}
Cw_sel9     sel9    vss {0.15f*wire*cfac}
Cw_cell9    cell9   vss {0.15f*wire*cfac}
.ends ring_dac
