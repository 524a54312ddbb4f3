* ----------------------------------------------------------------------------
* duty_detect.sp   Behavioural RC duty detector with chopper
* ----------------------------------------------------------------------------

.subckt duty_detect ck ckb chop sense_p sense_n vdd vss

* Three buffered 2.5 ns poles on each side. Two poles left several mV of
* ripple at 0.8 GHz, and the comparator samples at a fixed phase of it, so
* the ripple became a code offset. Three give about 0.2 mV a side and settle
* from a full-scale start to 0.05% of vdd in about 30 ns.
.param rfilter = 25k
.param cfilter = 100f
.param vcmp    = 5m

* ck filter
Bck0  ck_0  vss V = v(ck)
Rck1  ck_0  ck_1r {rfilter*rfac}
Cck1  ck_1r vss   {cfilter*cfac}
Bck1  ck_1  vss V = v(ck_1r)
Rck2  ck_1  ck_2r {rfilter*rfac}
Cck2  ck_2r vss   {cfilter*cfac}
Bck2  ck_2  vss V = v(ck_2r)
Rck3  ck_2  ck_avg {rfilter*rfac}
Cck3  ck_avg vss  {cfilter*cfac}

* ckb filter
Bckb0 ckb_0  vss V = v(ckb)
Rckb1 ckb_0  ckb_1r {rfilter*rfac}
Cckb1 ckb_1r vss    {cfilter*cfac}
Bckb1 ckb_1  vss V = v(ckb_1r)
Rckb2 ckb_1  ckb_2r {rfilter*rfac}
Cckb2 ckb_2r vss    {cfilter*cfac}
Bckb2 ckb_2  vss V = v(ckb_2r)
Rckb3 ckb_2  ckb_avg {rfilter*rfac}
Cckb3 ckb_avg vss   {cfilter*cfac}

* chopper, swapped while chop is high
Bsense_p sense_p vss V = v(ck_avg)+(v(ckb_avg)-v(ck_avg))*0.5*(1+tanh((v(chop)-{vdd/2})/{vcmp}))
Bsense_n sense_n vss V = v(ckb_avg)+(v(ck_avg)-v(ckb_avg))*0.5*(1+tanh((v(chop)-{vdd/2})/{vcmp}))

* input gates
Cg_ck   ck   vss {0.5f*cfac}
Cg_ckb  ckb  vss {0.5f*cfac}
Cg_chop chop vss {0.1f*cfac}

.ends duty_detect
