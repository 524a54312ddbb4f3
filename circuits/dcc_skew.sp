* ----------------------------------------------------------------------------
* dcc_skew.sp   Receiver and three code-biased RC skew cells
* ----------------------------------------------------------------------------
.subckt dcc_skew ck_in code0 code1 code2 code3 code4 code5 code6 code7 code8 ck_rx ck ckb vdd vss

* ----------------------------------------------------------------------------
* Receiver
* ----------------------------------------------------------------------------
Nrx_p   ck_rx   ck_in   vdd     vdd  pmos_slvt nfin=4 nf=2 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7 $ 8 fins: sharp edges into div4 and cell 1
Nrx_n   ck_rx   ck_in   vss     vss  nmos_slvt nfin=3 nf=2 l=20n asej=4.38e-15 adej=4.38e-15 psej=3.24e-7 pdej=3.24e-7 $ 6 fins: threshold near vdd/2

* ----------------------------------------------------------------------------
* Code DAC drivers
* ----------------------------------------------------------------------------
* Each inverter drives its bit's resistor in all three cells, so m<k> is a
* static level, the inverted code bit. From bit 5 up the fins double with the
* weight, so every leg keeps the same share of switch resistance and the
* weights stay binary.
Ncd0_p  m0      code0   vdd     vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ weight 1
Ncd0_n  m0      code0   vss     vss  nmos_slvt nfin=1      l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ weight 1
Ncd1_p  m1      code1   vdd     vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ weight 2
Ncd1_n  m1      code1   vss     vss  nmos_slvt nfin=1      l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ weight 2
Ncd2_p  m2      code2   vdd     vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ weight 4
Ncd2_n  m2      code2   vss     vss  nmos_slvt nfin=1      l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ weight 4
Ncd3_p  m3      code3   vdd     vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ weight 8
Ncd3_n  m3      code3   vss     vss  nmos_slvt nfin=1      l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ weight 8
Ncd4_p  m4      code4   vdd     vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ weight 16
Ncd4_n  m4      code4   vss     vss  nmos_slvt nfin=1      l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ weight 16
Ncd5_p  m5      code5   vdd     vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ weight 32, switch 0.07% of its legs at tt
Ncd5_n  m5      code5   vss     vss  nmos_slvt nfin=1      l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ weight 32
Ncd6_p  m6      code6   vdd     vdd  pmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ weight 64, fins follow weight
Ncd6_n  m6      code6   vss     vss  nmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ weight 64
Ncd7_p  m7      code7   vdd     vdd  pmos_slvt nfin=4      l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7 $ weight 128, fins follow weight
Ncd7_n  m7      code7   vss     vss  nmos_slvt nfin=4      l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7 $ weight 128
Ncd8_p  m8      code8   vdd     vdd  pmos_slvt nfin=4 nf=2 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7 $ weight 256, fins follow weight
Ncd8_n  m8      code8   vss     vss  nmos_slvt nfin=4 nf=2 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7 $ weight 256

* ----------------------------------------------------------------------------
* Skew cell 1
* ----------------------------------------------------------------------------
* Rc low-pass filters the clock into s1 and the DAC legs move its mid level, so
* the cleanup inverter cuts the rising and falling ramps at shifted times. The
* time constant (about 110 ps at tt) is the same at every code, so steps stay
* even. Rtrim centres code 256 against the cleanup inverter threshold.
Rc1     ck_rx   s1      {340k*rfac}
R1_0    m0      s1      {704meg*rfac}
R1_1    m1      s1      {352meg*rfac}
R1_2    m2      s1      {176meg*rfac}
R1_3    m3      s1      {88meg*rfac}
R1_4    m4      s1      {44meg*rfac}
R1_5    m5      s1      {22meg*rfac}
R1_6    m6      s1      {11meg*rfac}
R1_7    m7      s1      {5.5meg*rfac}
R1_8    m8      s1      {2.75meg*rfac}
Rtrim1  s1      vss     {5.6meg*rfac}
Nk1_p   x1      s1      vdd     vdd  pmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ gate cap is most of the s1 load, so rfac alone sets the spread
Nk1_n   x1      s1      vss     vss  nmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ matches the pull-up

* ----------------------------------------------------------------------------
* Skew cell 2
* ----------------------------------------------------------------------------
Nd2_p   d2      x1      vdd     vdd  pmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: under 1% of Rc
Nd2_n   d2      x1      vss     vss  nmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: under 1% of Rc
Rc2     d2      s2      {340k*rfac}
R2_0    m0      s2      {704meg*rfac}
R2_1    m1      s2      {352meg*rfac}
R2_2    m2      s2      {176meg*rfac}
R2_3    m3      s2      {88meg*rfac}
R2_4    m4      s2      {44meg*rfac}
R2_5    m5      s2      {22meg*rfac}
R2_6    m6      s2      {11meg*rfac}
R2_7    m7      s2      {5.5meg*rfac}
R2_8    m8      s2      {2.75meg*rfac}
Rtrim2  s2      vss     {5.6meg*rfac}
Nk2_p   x2      s2      vdd     vdd  pmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ same as cell 1
Nk2_n   x2      s2      vss     vss  nmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ same as cell 1

* ----------------------------------------------------------------------------
* Skew cell 3
* ----------------------------------------------------------------------------
Nd3_p   d3      x2      vdd     vdd  pmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ same as cell 2
Nd3_n   d3      x2      vss     vss  nmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ same as cell 2
Rc3     d3      s3      {340k*rfac}
R3_0    m0      s3      {704meg*rfac}
R3_1    m1      s3      {352meg*rfac}
R3_2    m2      s3      {176meg*rfac}
R3_3    m3      s3      {88meg*rfac}
R3_4    m4      s3      {44meg*rfac}
R3_5    m5      s3      {22meg*rfac}
R3_6    m6      s3      {11meg*rfac}
R3_7    m7      s3      {5.5meg*rfac}
R3_8    m8      s3      {2.75meg*rfac}
Rtrim3  s3      vss     {5.6meg*rfac}
Nk3_p   x3      s3      vdd     vdd  pmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ same as cell 1
Nk3_n   x3      s3      vss     vss  nmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ same as cell 1

* ----------------------------------------------------------------------------
* Complementary outputs
* ----------------------------------------------------------------------------
* The transmission gate stands in for the extra inverter of the ck path.
No1_p   o1      x3      vdd     vdd  pmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ first of two inverters to ck
No1_n   o1      x3      vss     vss  nmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ matches the pull-up
No2_p   ck      o1      vdd     vdd  pmos_slvt nfin=3      l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-7 pdej=1.62e-7 $ drives doubler and detector
No2_n   ck      o1      vss     vss  nmos_slvt nfin=3      l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-7 pdej=1.62e-7 $ drives doubler and detector
Nt_p    t1      vss     x3      vdd  pmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ always on, one inverter delay
Nt_n    t1      vdd     x3      vss  nmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ always on, one inverter delay
No3_p   ckb     t1      vdd     vdd  pmos_slvt nfin=4      l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7 $ 4 fins: puts the ckb rise on the ck fall
No3_n   ckb     t1      vss     vss  nmos_slvt nfin=3      l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-7 pdej=1.62e-7 $ same as the ck driver
Nxa_p   ckb     ck      vdd     vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ weak pair pulls the crossings together
Nxa_n   ckb     ck      vss     vss  nmos_slvt nfin=1      l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ weak pair pulls the crossings together
Nxb_p   ck      ckb     vdd     vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ weak pair pulls the crossings together
Nxb_n   ck      ckb     vss     vss  nmos_slvt nfin=1      l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8  $ weak pair pulls the crossings together

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_m0   m0      vss     {0.15f*wire*cfac}
Cw_m1   m1      vss     {0.15f*wire*cfac}
Cw_m2   m2      vss     {0.15f*wire*cfac}
Cw_m3   m3      vss     {0.15f*wire*cfac}
Cw_m4   m4      vss     {0.15f*wire*cfac}
Cw_m5   m5      vss     {0.15f*wire*cfac}
Cw_m6   m6      vss     {0.15f*wire*cfac}
Cw_m7   m7      vss     {0.15f*wire*cfac}
Cw_m8   m8      vss     {0.15f*wire*cfac}
Cw_s1   s1      vss     {0.15f*wire*cfac}
Cw_x1   x1      vss     {0.15f*wire*cfac}
Cw_d2   d2      vss     {0.15f*wire*cfac}
Cw_s2   s2      vss     {0.15f*wire*cfac}
Cw_x2   x2      vss     {0.15f*wire*cfac}
Cw_d3   d3      vss     {0.15f*wire*cfac}
Cw_s3   s3      vss     {0.15f*wire*cfac}
Cw_x3   x3      vss     {0.15f*wire*cfac}
Cw_o1   o1      vss     {0.15f*wire*cfac}
Cw_t1   t1      vss     {0.15f*wire*cfac}

.ends dcc_skew
