* ----------------------------------------------------------------------------
* band_bank.sp   Behavioural switched-capacitor band bank
* ----------------------------------------------------------------------------

.subckt band_bank node band0 band1 band2 band3 band4 vdd vss

.param cunit = 0.14f

* binary capacitors
C0 node plate0 {1*cunit*cfac}
C1 node plate1 {2*cunit*cfac}
C2 node plate2 {4*cunit*cfac}
C3 node plate3 {8*cunit*cfac}
C4 node plate4 {16*cunit*cfac}

* switches to ground
S0 plate0 vss band0 vss bh_band_switch
S1 plate1 vss band1 vss bh_band_switch
S2 plate2 vss band2 vss bh_band_switch
S3 plate3 vss band3 vss bh_band_switch
S4 plate4 vss band4 vss bh_band_switch
.model bh_band_switch sw vt={vdd/2} vh=0.05 ron=50 roff=1e12

* open plates
* A small plate capacitance keeps the open bits from adding the series
* residue that would spoil the binary weights.
Cp0 plate0 vss {0.01f*cfac}
Cp1 plate1 vss {0.01f*cfac}
Cp2 plate2 vss {0.01f*cfac}
Cp3 plate3 vss {0.01f*cfac}
Cp4 plate4 vss {0.01f*cfac}

.ends band_bank
