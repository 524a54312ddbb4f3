* ----------------------------------------------------------------------------
* band_bank.sp   5-bit switched-capacitor bank on one ring node
* ----------------------------------------------------------------------------

.subckt band_bank node band0 band1 band2 band3 band4 vdd vss

* input inverters
* One inverter per bit, so a high band bit opens its switch and a higher band code
* runs faster, as a higher DAC code does.
Nin0p  on0   band0 vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum: static code input
Nin0n  on0   band0 vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum
Nin1p  on1   band1 vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum: static code input
Nin1n  on1   band1 vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum
Nin2p  on2   band2 vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum: static code input
Nin2n  on2   band2 vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum
Nin3p  on3   band3 vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum: static code input
Nin3n  on3   band3 vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum
Nin4p  on4   band4 vdd vdd pmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum: static code input
Nin4n  on4   band4 vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum

* binary capacitors
* Sized so that each bit switches exactly twice the capacitance of the bit below.
* An open switch leaves its capacitor in series with the plate's wire and drain
* (about 0.155f + 0.02f a fin), which takes more from a small capacitor than from
* a large one, so the lower bits are drawn larger than a plain binary ladder.
* The whole ladder is 8% larger than the first one, so band 0 at ff stays near
* 3.0 GHz with the ring current that reaches 4.8 GHz at ss with doubled wires.
C0     node plate0 {0.4536f*cfac}
C1     node plate1 {0.7884f*cfac}
C2     node plate2 {1.458f*cfac}
C3     node plate3 {2.7864f*cfac}
C4     node plate4 {5.4324f*cfac}

* switches to ground
Nsw0   plate0 on0 vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ fins follow the capacitor: equal R*C in every bit
Nsw1   plate1 on1 vss vss nmos_slvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ as Nsw0, one fin is the least
Nsw2   plate2 on2 vss vss nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ as Nsw0
Nsw3   plate3 on3 vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ as Nsw0
Nsw4   plate4 on4 vss vss nmos_slvt nfin=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ as Nsw0

* plate holds
* An open switch would leave its plate floating, pumped through the drain junction
* to a level set by the run's history. Each plate is held at vdd instead, so the
* open switch sits reverse-biased and the bank's load depends on the code alone.
Rh0    plate0 vdd {1meg*rfac}
Rh1    plate1 vdd {1meg*rfac}
Rh2    plate2 vdd {1meg*rfac}
Rh3    plate3 vdd {1meg*rfac}
Rh4    plate4 vdd {1meg*rfac}

* wire loads
Cw_on0     on0    vss {0.15f*wire*cfac}
Cw_on1     on1    vss {0.15f*wire*cfac}
Cw_on2     on2    vss {0.15f*wire*cfac}
Cw_on3     on3    vss {0.15f*wire*cfac}
Cw_on4     on4    vss {0.15f*wire*cfac}
Cw_plate0  plate0 vss {0.15f*wire*cfac}
Cw_plate1  plate1 vss {0.15f*wire*cfac}
Cw_plate2  plate2 vss {0.15f*wire*cfac}
Cw_plate3  plate3 vss {0.15f*wire*cfac}
Cw_plate4  plate4 vss {0.15f*wire*cfac}

.ends band_bank
