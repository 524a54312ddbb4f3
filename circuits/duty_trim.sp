* ----------------------------------------------------------------------------
* duty_trim.sp   5-bit offset trim of the duty comparator
* ----------------------------------------------------------------------------

.subckt duty_trim x_p x_n trim0 trim1 trim2 trim3 trim4 vdd vss

* ----------------------------------------------------------------------------
* Code drivers
* ----------------------------------------------------------------------------
* Each bit drives on_p (low when the bit is set) and on_n (high when it is set).
* A varactor's channel charge flows through its driver at every decision, so each
* driver has one fin for each varactor fin behind it. Every fin of the ladder then
* sees the same source resistance, and code 16 stays balanced.
Nb0p  on_p0  trim0  vdd  vdd pmos_slvt nfin=1      l=20n asej=7.3e-16   adej=7.3e-16   psej=5.4e-08  pdej=5.4e-08  $ 1 fin: one fin per varactor fin
Nb0n  on_p0  trim0  vss  vss nmos_slvt nfin=1      l=20n asej=7.3e-16   adej=7.3e-16   psej=5.4e-08  pdej=5.4e-08  $ 1 fin: one fin per varactor fin
Nc0p  on_n0  on_p0  vdd  vdd pmos_slvt nfin=1      l=20n asej=7.3e-16   adej=7.3e-16   psej=5.4e-08  pdej=5.4e-08  $ matches Nb0p
Nc0n  on_n0  on_p0  vss  vss nmos_slvt nfin=1      l=20n asej=7.3e-16   adej=7.3e-16   psej=5.4e-08  pdej=5.4e-08  $ matches Nb0n
Nb1p  on_p1  trim1  vdd  vdd pmos_slvt nfin=2      l=20n asej=1.46e-15  adej=1.46e-15  psej=1.08e-07 pdej=1.08e-07 $ 2 fins: one fin per varactor fin
Nb1n  on_p1  trim1  vss  vss nmos_slvt nfin=2      l=20n asej=1.46e-15  adej=1.46e-15  psej=1.08e-07 pdej=1.08e-07 $ 2 fins: one fin per varactor fin
Nc1p  on_n1  on_p1  vdd  vdd pmos_slvt nfin=2      l=20n asej=1.46e-15  adej=1.46e-15  psej=1.08e-07 pdej=1.08e-07 $ matches Nb1p
Nc1n  on_n1  on_p1  vss  vss nmos_slvt nfin=2      l=20n asej=1.46e-15  adej=1.46e-15  psej=1.08e-07 pdej=1.08e-07 $ matches Nb1n
Nb2p  on_p2  trim2  vdd  vdd pmos_slvt nfin=4      l=20n asej=2.92e-15  adej=2.92e-15  psej=2.16e-07 pdej=2.16e-07 $ 4 fins: one fin per varactor fin
Nb2n  on_p2  trim2  vss  vss nmos_slvt nfin=4      l=20n asej=2.92e-15  adej=2.92e-15  psej=2.16e-07 pdej=2.16e-07 $ 4 fins: one fin per varactor fin
Nc2p  on_n2  on_p2  vdd  vdd pmos_slvt nfin=4      l=20n asej=2.92e-15  adej=2.92e-15  psej=2.16e-07 pdej=2.16e-07 $ matches Nb2p
Nc2n  on_n2  on_p2  vss  vss nmos_slvt nfin=4      l=20n asej=2.92e-15  adej=2.92e-15  psej=2.16e-07 pdej=2.16e-07 $ matches Nb2n
Nb3p  on_p3  trim3  vdd  vdd pmos_slvt nfin=4 nf=2 l=20n asej=5.84e-15  adej=5.84e-15  psej=4.32e-07 pdej=4.32e-07 $ 8 fins: one fin per varactor fin
Nb3n  on_p3  trim3  vss  vss nmos_slvt nfin=4 nf=2 l=20n asej=5.84e-15  adej=5.84e-15  psej=4.32e-07 pdej=4.32e-07 $ 8 fins: one fin per varactor fin
Nc3p  on_n3  on_p3  vdd  vdd pmos_slvt nfin=4 nf=2 l=20n asej=5.84e-15  adej=5.84e-15  psej=4.32e-07 pdej=4.32e-07 $ matches Nb3p
Nc3n  on_n3  on_p3  vss  vss nmos_slvt nfin=4 nf=2 l=20n asej=5.84e-15  adej=5.84e-15  psej=4.32e-07 pdej=4.32e-07 $ matches Nb3n
Nb4p  on_p4  trim4  vdd  vdd pmos_slvt nfin=4 nf=4 l=20n asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ 16 fins: one fin per varactor fin
Nb4n  on_p4  trim4  vss  vss nmos_slvt nfin=4 nf=4 l=20n asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ 16 fins: one fin per varactor fin
Nc4p  on_n4  on_p4  vdd  vdd pmos_slvt nfin=4 nf=4 l=20n asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ matches Nb4p
Nc4n  on_n4  on_p4  vss  vss nmos_slvt nfin=4 nf=4 l=20n asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ matches Nb4n
Ndfp  off_d  vss    vdd  vdd pmos_slvt nfin=1      l=20n asej=7.3e-16   adej=7.3e-16   psej=5.4e-08  pdej=5.4e-08  $ 1 fin: holds the x_p dummy off like a bit driver
Ndfn  off_d  vss    vss  vss nmos_slvt nfin=1      l=20n asej=7.3e-16   adej=7.3e-16   psej=5.4e-08  pdej=5.4e-08  $ 1 fin: off, completes the driver
Ndnp  on_d   vdd    vdd  vdd pmos_slvt nfin=1      l=20n asej=7.3e-16   adej=7.3e-16   psej=5.4e-08  pdej=5.4e-08  $ 1 fin: off, completes the driver
Ndnn  on_d   vdd    vss  vss nmos_slvt nfin=1      l=20n asej=7.3e-16   adej=7.3e-16   psej=5.4e-08  pdej=5.4e-08  $ 1 fin: holds the x_n dummy on like a bit driver

* ----------------------------------------------------------------------------
* Varactors on x_p
* ----------------------------------------------------------------------------
* Gate on the integrating node, source and drain on a driven node. While x_p falls
* from vdd at the start of a decision the device is inverted with its node at vss
* and depleted with its node at vdd, so a set bit slows x_p and raises the
* threshold of in_p - in_n.
Nvp0  on_p0  x_p    on_p0  vss nmos_slvt nfin=1      l=20n asej=7.3e-16   adej=7.3e-16   psej=5.4e-08  pdej=5.4e-08  $ 1 fin: one step, 1.09 mV at tt
Nvp1  on_p1  x_p    on_p1  vss nmos_slvt nfin=2      l=20n asej=1.46e-15  adej=1.46e-15  psej=1.08e-07 pdej=1.08e-07 $ 2 fins: binary weight
Nvp2  on_p2  x_p    on_p2  vss nmos_slvt nfin=4      l=20n asej=2.92e-15  adej=2.92e-15  psej=2.16e-07 pdej=2.16e-07 $ 4 fins: binary weight
Nvp3  on_p3  x_p    on_p3  vss nmos_slvt nfin=4 nf=2 l=20n asej=5.84e-15  adej=5.84e-15  psej=4.32e-07 pdej=4.32e-07 $ 8 fins: binary weight
Nvp4  on_p4  x_p    on_p4  vss nmos_slvt nfin=4 nf=4 l=20n asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ 16 fins: binary weight
Nvpd  off_d  x_p    off_d  vss nmos_slvt nfin=1      l=20n asej=7.3e-16   adej=7.3e-16   psej=5.4e-08  pdej=5.4e-08  $ 1 fin, always off: matches Nvnd

* ----------------------------------------------------------------------------
* Varactors on x_n
* ----------------------------------------------------------------------------
* The same ladder in the opposite sense, and one more fin always on. At code 16
* each side holds 16 fins on and 16 off, so the trim is balanced by construction
* and every code moves the threshold by one equal step.
Nvn0  on_n0  x_n    on_n0  vss nmos_slvt nfin=1      l=20n asej=7.3e-16   adej=7.3e-16   psej=5.4e-08  pdej=5.4e-08  $ matches Nvp0
Nvn1  on_n1  x_n    on_n1  vss nmos_slvt nfin=2      l=20n asej=1.46e-15  adej=1.46e-15  psej=1.08e-07 pdej=1.08e-07 $ matches Nvp1
Nvn2  on_n2  x_n    on_n2  vss nmos_slvt nfin=4      l=20n asej=2.92e-15  adej=2.92e-15  psej=2.16e-07 pdej=2.16e-07 $ matches Nvp2
Nvn3  on_n3  x_n    on_n3  vss nmos_slvt nfin=4 nf=2 l=20n asej=5.84e-15  adej=5.84e-15  psej=4.32e-07 pdej=4.32e-07 $ matches Nvp3
Nvn4  on_n4  x_n    on_n4  vss nmos_slvt nfin=4 nf=4 l=20n asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ matches Nvp4
Nvnd  on_d   x_n    on_d   vss nmos_slvt nfin=1      l=20n asej=7.3e-16   adej=7.3e-16   psej=5.4e-08  pdej=5.4e-08  $ 1 fin, always on: centres code 16

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_on_p0  on_p0  vss {0.15f*wire*cfac}
Cw_on_p1  on_p1  vss {0.15f*wire*cfac}
Cw_on_p2  on_p2  vss {0.15f*wire*cfac}
Cw_on_p3  on_p3  vss {0.15f*wire*cfac}
Cw_on_p4  on_p4  vss {0.15f*wire*cfac}
Cw_on_n0  on_n0  vss {0.15f*wire*cfac}
Cw_on_n1  on_n1  vss {0.15f*wire*cfac}
Cw_on_n2  on_n2  vss {0.15f*wire*cfac}
Cw_on_n3  on_n3  vss {0.15f*wire*cfac}
Cw_on_n4  on_n4  vss {0.15f*wire*cfac}
Cw_off_d  off_d  vss {0.15f*wire*cfac}
Cw_on_d   on_d   vss {0.15f*wire*cfac}

.ends duty_trim
