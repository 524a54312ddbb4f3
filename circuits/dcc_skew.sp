* ----------------------------------------------------------------------------
* dcc_skew.sp   Clock receiver and code-skewed inverter chain
* ----------------------------------------------------------------------------
.subckt dcc_skew ck_in code0 code1 code2 code3 code4 code5 code6 code7 code8 ck_rx ck ckb vdd vss

* ----------------------------------------------------------------------------
* Receiver
* ----------------------------------------------------------------------------
Nrx_p       ck_rx    ck_in    vdd      vdd  pmos_slvt nfin=4 nf=2 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ 8 fins: drives cell 1 clock gates and div4 with sharp edges
Nrx_n       ck_rx    ck_in    vss      vss  nmos_slvt nfin=3 nf=2 l=20n asej=4.38e-15 adej=4.38e-15 psej=3.24e-07 pdej=3.24e-07 $ 6 fins: pull-down matched to the 8-fin pull-up

* ----------------------------------------------------------------------------
* Code inverters
* ----------------------------------------------------------------------------
* One inverter a bit is enough because every leg wants the inverted bit.
Ncb0_p      sel0     code0    vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ load 12 switch fingers
Ncb0_n      sel0     code0    vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ same edge rate on every bit
Ncb1_p      sel1     code1    vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ load 12 switch fingers
Ncb1_n      sel1     code1    vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ same edge rate on every bit
Ncb2_p      sel2     code2    vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ load 12 switch fingers
Ncb2_n      sel2     code2    vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ same edge rate on every bit
Ncb3_p      sel3     code3    vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ load 12 switch fingers
Ncb3_n      sel3     code3    vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ same edge rate on every bit
Ncb4_p      sel4     code4    vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ load 12 switch fingers
Ncb4_n      sel4     code4    vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ same edge rate on every bit
Ncb5_p      sel5     code5    vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ load 24 switch fingers
Ncb5_n      sel5     code5    vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ same edge rate on every bit
Ncb6_p      sel6     code6    vdd      vdd  pmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ load 48 switch fingers
Ncb6_n      sel6     code6    vss      vss  nmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ same edge rate on every bit
Ncb7_p      sel7     code7    vdd      vdd  pmos_slvt nfin=2 nf=2 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ load 96 switch fingers
Ncb7_n      sel7     code7    vss      vss  nmos_slvt nfin=2 nf=2 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ same edge rate on every bit
Ncb8_p      sel8     code8    vdd      vdd  pmos_slvt nfin=4 nf=2 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ load 192 switch fingers
Ncb8_n      sel8     code8    vss      vss  nmos_slvt nfin=4 nf=2 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ same edge rate on every bit
Cw_sel0     sel0     vss {0.15f*wire*cfac}
Cw_sel1     sel1     vss {0.15f*wire*cfac}
Cw_sel2     sel2     vss {0.15f*wire*cfac}
Cw_sel3     sel3     vss {0.15f*wire*cfac}
Cw_sel4     sel4     vss {0.15f*wire*cfac}
Cw_sel5     sel5     vss {0.15f*wire*cfac}
Cw_sel6     sel6     vss {0.15f*wire*cfac}
Cw_sel7     sel7     vss {0.15f*wire*cfac}
Cw_sel8     sel8     vss {0.15f*wire*cfac}

* ----------------------------------------------------------------------------
* Skew cell 1
* ----------------------------------------------------------------------------
* Each leg is a clocked inverter whose code switch enables either its pull-up
* or its pull-down, so pull-up weight is the code and pull-down weight is
* 511 minus the code. Legs 4 to 8 scale fingers with weight so that switch
* resistance stays the same share of every upper leg and the bits add exactly.
Nb1_p       db1      ck_rx    vdd      vdd  pmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ base leg, always on
Nb1_n       db1      ck_rx    vss      vss  nmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ base leg, always on
Rb1         db1      s1       {37.5734k*rfac} $ base conductance 2.5 times the code span
Npc1_0      mp1_0    ck_rx    vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ weight 1
Nps1_0      d1_0     sel0     mp1_0    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns1_0      d1_0     sel0     mn1_0    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc1_0      mn1_0    ck_rx    vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R1_0        d1_0     s1       {48meg*rfac}
Npc1_1      mp1_1    ck_rx    vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps1_1      d1_1     sel1     mp1_1    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns1_1      d1_1     sel1     mn1_1    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc1_1      mn1_1    ck_rx    vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R1_1        d1_1     s1       {24meg*rfac}
Npc1_2      mp1_2    ck_rx    vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps1_2      d1_2     sel2     mp1_2    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns1_2      d1_2     sel2     mn1_2    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc1_2      mn1_2    ck_rx    vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R1_2        d1_2     s1       {12meg*rfac}
Npc1_3      mp1_3    ck_rx    vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps1_3      d1_3     sel3     mp1_3    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns1_3      d1_3     sel3     mn1_3    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc1_3      mn1_3    ck_rx    vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R1_3        d1_3     s1       {6meg*rfac}
Npc1_4      mp1_4    ck_rx    vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps1_4      d1_4     sel4     mp1_4    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns1_4      d1_4     sel4     mn1_4    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc1_4      mn1_4    ck_rx    vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R1_4        d1_4     s1       {3meg*rfac}
Npc1_5      mp1_5    ck_rx    vdd      vdd  pmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ weight 32
Nps1_5      d1_5     sel5     mp1_5    vdd  pmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nns1_5      d1_5     sel5     mn1_5    vss  nmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnc1_5      mn1_5    ck_rx    vss      vss  nmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
R1_5        d1_5     s1       {1.5meg*rfac}
Npc1_6      mp1_6    ck_rx    vdd      vdd  pmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ weight 64
Nps1_6      d1_6     sel6     mp1_6    vdd  pmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nns1_6      d1_6     sel6     mn1_6    vss  nmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnc1_6      mn1_6    ck_rx    vss      vss  nmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
R1_6        d1_6     s1       {750k*rfac}
Npc1_7      mp1_7    ck_rx    vdd      vdd  pmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ weight 128
Nps1_7      d1_7     sel7     mp1_7    vdd  pmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nns1_7      d1_7     sel7     mn1_7    vss  nmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nnc1_7      mn1_7    ck_rx    vss      vss  nmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
R1_7        d1_7     s1       {375k*rfac}
Npc1_8      mp1_8    ck_rx    vdd      vdd  pmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07 $ weight 256
Nps1_8      d1_8     sel8     mp1_8    vdd  pmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07
Nns1_8      d1_8     sel8     mn1_8    vss  nmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07
Nnc1_8      mn1_8    ck_rx    vss      vss  nmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07
R1_8        d1_8     s1       {187.5k*rfac}
Ncl1_p      x1       s1       vdd      vdd  pmos_slvt nfin=4      l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ gate load sets the slow-node delay
Ncl1_n      x1       s1       vss      vss  nmos_slvt nfin=4      l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ matched to the pull-up
Cw_db1      db1      vss {0.15f*wire*cfac}
Cw_s1       s1       vss {0.15f*wire*cfac}
Cw_mp1_0    mp1_0    vss {0.15f*wire*cfac}
Cw_mn1_0    mn1_0    vss {0.15f*wire*cfac}
Cw_d1_0     d1_0     vss {0.15f*wire*cfac}
Cw_mp1_1    mp1_1    vss {0.15f*wire*cfac}
Cw_mn1_1    mn1_1    vss {0.15f*wire*cfac}
Cw_d1_1     d1_1     vss {0.15f*wire*cfac}
Cw_mp1_2    mp1_2    vss {0.15f*wire*cfac}
Cw_mn1_2    mn1_2    vss {0.15f*wire*cfac}
Cw_d1_2     d1_2     vss {0.15f*wire*cfac}
Cw_mp1_3    mp1_3    vss {0.15f*wire*cfac}
Cw_mn1_3    mn1_3    vss {0.15f*wire*cfac}
Cw_d1_3     d1_3     vss {0.15f*wire*cfac}
Cw_mp1_4    mp1_4    vss {0.15f*wire*cfac}
Cw_mn1_4    mn1_4    vss {0.15f*wire*cfac}
Cw_d1_4     d1_4     vss {0.15f*wire*cfac}
Cw_mp1_5    mp1_5    vss {0.15f*wire*cfac}
Cw_mn1_5    mn1_5    vss {0.15f*wire*cfac}
Cw_d1_5     d1_5     vss {0.15f*wire*cfac}
Cw_mp1_6    mp1_6    vss {0.15f*wire*cfac}
Cw_mn1_6    mn1_6    vss {0.15f*wire*cfac}
Cw_d1_6     d1_6     vss {0.15f*wire*cfac}
Cw_mp1_7    mp1_7    vss {0.15f*wire*cfac}
Cw_mn1_7    mn1_7    vss {0.15f*wire*cfac}
Cw_d1_7     d1_7     vss {0.15f*wire*cfac}
Cw_mp1_8    mp1_8    vss {0.15f*wire*cfac}
Cw_mn1_8    mn1_8    vss {0.15f*wire*cfac}
Cw_d1_8     d1_8     vss {0.15f*wire*cfac}
Cw_x1       x1       vss {0.15f*wire*cfac}

* ----------------------------------------------------------------------------
* Skew cell 2
* ----------------------------------------------------------------------------
Nb2_p       db2      x1       vdd      vdd  pmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ base leg, always on
Nb2_n       db2      x1       vss      vss  nmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ base leg, always on
Rb2         db2      s2       {37.5734k*rfac} $ base conductance 2.5 times the code span
Npc2_0      mp2_0    x1       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ weight 1
Nps2_0      d2_0     sel0     mp2_0    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns2_0      d2_0     sel0     mn2_0    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc2_0      mn2_0    x1       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R2_0        d2_0     s2       {48meg*rfac}
Npc2_1      mp2_1    x1       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps2_1      d2_1     sel1     mp2_1    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns2_1      d2_1     sel1     mn2_1    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc2_1      mn2_1    x1       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R2_1        d2_1     s2       {24meg*rfac}
Npc2_2      mp2_2    x1       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps2_2      d2_2     sel2     mp2_2    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns2_2      d2_2     sel2     mn2_2    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc2_2      mn2_2    x1       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R2_2        d2_2     s2       {12meg*rfac}
Npc2_3      mp2_3    x1       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps2_3      d2_3     sel3     mp2_3    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns2_3      d2_3     sel3     mn2_3    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc2_3      mn2_3    x1       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R2_3        d2_3     s2       {6meg*rfac}
Npc2_4      mp2_4    x1       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps2_4      d2_4     sel4     mp2_4    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns2_4      d2_4     sel4     mn2_4    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc2_4      mn2_4    x1       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R2_4        d2_4     s2       {3meg*rfac}
Npc2_5      mp2_5    x1       vdd      vdd  pmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ weight 32
Nps2_5      d2_5     sel5     mp2_5    vdd  pmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nns2_5      d2_5     sel5     mn2_5    vss  nmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnc2_5      mn2_5    x1       vss      vss  nmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
R2_5        d2_5     s2       {1.5meg*rfac}
Npc2_6      mp2_6    x1       vdd      vdd  pmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ weight 64
Nps2_6      d2_6     sel6     mp2_6    vdd  pmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nns2_6      d2_6     sel6     mn2_6    vss  nmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnc2_6      mn2_6    x1       vss      vss  nmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
R2_6        d2_6     s2       {750k*rfac}
Npc2_7      mp2_7    x1       vdd      vdd  pmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ weight 128
Nps2_7      d2_7     sel7     mp2_7    vdd  pmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nns2_7      d2_7     sel7     mn2_7    vss  nmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nnc2_7      mn2_7    x1       vss      vss  nmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
R2_7        d2_7     s2       {375k*rfac}
Npc2_8      mp2_8    x1       vdd      vdd  pmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07 $ weight 256
Nps2_8      d2_8     sel8     mp2_8    vdd  pmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07
Nns2_8      d2_8     sel8     mn2_8    vss  nmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07
Nnc2_8      mn2_8    x1       vss      vss  nmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07
R2_8        d2_8     s2       {187.5k*rfac}
Ncl2_p      x2       s2       vdd      vdd  pmos_slvt nfin=4      l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ gate load sets the slow-node delay
Ncl2_n      x2       s2       vss      vss  nmos_slvt nfin=4      l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ matched to the pull-up
Cw_db2      db2      vss {0.15f*wire*cfac}
Cw_s2       s2       vss {0.15f*wire*cfac}
Cw_mp2_0    mp2_0    vss {0.15f*wire*cfac}
Cw_mn2_0    mn2_0    vss {0.15f*wire*cfac}
Cw_d2_0     d2_0     vss {0.15f*wire*cfac}
Cw_mp2_1    mp2_1    vss {0.15f*wire*cfac}
Cw_mn2_1    mn2_1    vss {0.15f*wire*cfac}
Cw_d2_1     d2_1     vss {0.15f*wire*cfac}
Cw_mp2_2    mp2_2    vss {0.15f*wire*cfac}
Cw_mn2_2    mn2_2    vss {0.15f*wire*cfac}
Cw_d2_2     d2_2     vss {0.15f*wire*cfac}
Cw_mp2_3    mp2_3    vss {0.15f*wire*cfac}
Cw_mn2_3    mn2_3    vss {0.15f*wire*cfac}
Cw_d2_3     d2_3     vss {0.15f*wire*cfac}
Cw_mp2_4    mp2_4    vss {0.15f*wire*cfac}
Cw_mn2_4    mn2_4    vss {0.15f*wire*cfac}
Cw_d2_4     d2_4     vss {0.15f*wire*cfac}
Cw_mp2_5    mp2_5    vss {0.15f*wire*cfac}
Cw_mn2_5    mn2_5    vss {0.15f*wire*cfac}
Cw_d2_5     d2_5     vss {0.15f*wire*cfac}
Cw_mp2_6    mp2_6    vss {0.15f*wire*cfac}
Cw_mn2_6    mn2_6    vss {0.15f*wire*cfac}
Cw_d2_6     d2_6     vss {0.15f*wire*cfac}
Cw_mp2_7    mp2_7    vss {0.15f*wire*cfac}
Cw_mn2_7    mn2_7    vss {0.15f*wire*cfac}
Cw_d2_7     d2_7     vss {0.15f*wire*cfac}
Cw_mp2_8    mp2_8    vss {0.15f*wire*cfac}
Cw_mn2_8    mn2_8    vss {0.15f*wire*cfac}
Cw_d2_8     d2_8     vss {0.15f*wire*cfac}
Cw_x2       x2       vss {0.15f*wire*cfac}

* ----------------------------------------------------------------------------
* Skew cell 3
* ----------------------------------------------------------------------------
Nb3_p       db3      x2       vdd      vdd  pmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ base leg, always on
Nb3_n       db3      x2       vss      vss  nmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ base leg, always on
Rb3         db3      s3       {37.5734k*rfac} $ base conductance 2.5 times the code span
Npc3_0      mp3_0    x2       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ weight 1
Nps3_0      d3_0     sel0     mp3_0    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns3_0      d3_0     sel0     mn3_0    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc3_0      mn3_0    x2       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R3_0        d3_0     s3       {48meg*rfac}
Npc3_1      mp3_1    x2       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps3_1      d3_1     sel1     mp3_1    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns3_1      d3_1     sel1     mn3_1    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc3_1      mn3_1    x2       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R3_1        d3_1     s3       {24meg*rfac}
Npc3_2      mp3_2    x2       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps3_2      d3_2     sel2     mp3_2    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns3_2      d3_2     sel2     mn3_2    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc3_2      mn3_2    x2       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R3_2        d3_2     s3       {12meg*rfac}
Npc3_3      mp3_3    x2       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps3_3      d3_3     sel3     mp3_3    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns3_3      d3_3     sel3     mn3_3    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc3_3      mn3_3    x2       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R3_3        d3_3     s3       {6meg*rfac}
Npc3_4      mp3_4    x2       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps3_4      d3_4     sel4     mp3_4    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns3_4      d3_4     sel4     mn3_4    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc3_4      mn3_4    x2       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R3_4        d3_4     s3       {3meg*rfac}
Npc3_5      mp3_5    x2       vdd      vdd  pmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ weight 32
Nps3_5      d3_5     sel5     mp3_5    vdd  pmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nns3_5      d3_5     sel5     mn3_5    vss  nmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnc3_5      mn3_5    x2       vss      vss  nmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
R3_5        d3_5     s3       {1.5meg*rfac}
Npc3_6      mp3_6    x2       vdd      vdd  pmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ weight 64
Nps3_6      d3_6     sel6     mp3_6    vdd  pmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nns3_6      d3_6     sel6     mn3_6    vss  nmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnc3_6      mn3_6    x2       vss      vss  nmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
R3_6        d3_6     s3       {750k*rfac}
Npc3_7      mp3_7    x2       vdd      vdd  pmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ weight 128
Nps3_7      d3_7     sel7     mp3_7    vdd  pmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nns3_7      d3_7     sel7     mn3_7    vss  nmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nnc3_7      mn3_7    x2       vss      vss  nmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
R3_7        d3_7     s3       {375k*rfac}
Npc3_8      mp3_8    x2       vdd      vdd  pmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07 $ weight 256
Nps3_8      d3_8     sel8     mp3_8    vdd  pmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07
Nns3_8      d3_8     sel8     mn3_8    vss  nmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07
Nnc3_8      mn3_8    x2       vss      vss  nmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07
R3_8        d3_8     s3       {187.5k*rfac}
Ncl3_p      x3       s3       vdd      vdd  pmos_slvt nfin=4      l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ gate load sets the slow-node delay
Ncl3_n      x3       s3       vss      vss  nmos_slvt nfin=4      l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ matched to the pull-up
Cw_db3      db3      vss {0.15f*wire*cfac}
Cw_s3       s3       vss {0.15f*wire*cfac}
Cw_mp3_0    mp3_0    vss {0.15f*wire*cfac}
Cw_mn3_0    mn3_0    vss {0.15f*wire*cfac}
Cw_d3_0     d3_0     vss {0.15f*wire*cfac}
Cw_mp3_1    mp3_1    vss {0.15f*wire*cfac}
Cw_mn3_1    mn3_1    vss {0.15f*wire*cfac}
Cw_d3_1     d3_1     vss {0.15f*wire*cfac}
Cw_mp3_2    mp3_2    vss {0.15f*wire*cfac}
Cw_mn3_2    mn3_2    vss {0.15f*wire*cfac}
Cw_d3_2     d3_2     vss {0.15f*wire*cfac}
Cw_mp3_3    mp3_3    vss {0.15f*wire*cfac}
Cw_mn3_3    mn3_3    vss {0.15f*wire*cfac}
Cw_d3_3     d3_3     vss {0.15f*wire*cfac}
Cw_mp3_4    mp3_4    vss {0.15f*wire*cfac}
Cw_mn3_4    mn3_4    vss {0.15f*wire*cfac}
Cw_d3_4     d3_4     vss {0.15f*wire*cfac}
Cw_mp3_5    mp3_5    vss {0.15f*wire*cfac}
Cw_mn3_5    mn3_5    vss {0.15f*wire*cfac}
Cw_d3_5     d3_5     vss {0.15f*wire*cfac}
Cw_mp3_6    mp3_6    vss {0.15f*wire*cfac}
Cw_mn3_6    mn3_6    vss {0.15f*wire*cfac}
Cw_d3_6     d3_6     vss {0.15f*wire*cfac}
Cw_mp3_7    mp3_7    vss {0.15f*wire*cfac}
Cw_mn3_7    mn3_7    vss {0.15f*wire*cfac}
Cw_d3_7     d3_7     vss {0.15f*wire*cfac}
Cw_mp3_8    mp3_8    vss {0.15f*wire*cfac}
Cw_mn3_8    mn3_8    vss {0.15f*wire*cfac}
Cw_d3_8     d3_8     vss {0.15f*wire*cfac}
Cw_x3       x3       vss {0.15f*wire*cfac}

* ----------------------------------------------------------------------------
* Skew cell 4
* ----------------------------------------------------------------------------
Nb4_p       db4      x3       vdd      vdd  pmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ base leg, always on
Nb4_n       db4      x3       vss      vss  nmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ base leg, always on
Rb4         db4      s4       {37.5734k*rfac} $ base conductance 2.5 times the code span
Npc4_0      mp4_0    x3       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ weight 1
Nps4_0      d4_0     sel0     mp4_0    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns4_0      d4_0     sel0     mn4_0    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc4_0      mn4_0    x3       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R4_0        d4_0     s4       {48meg*rfac}
Npc4_1      mp4_1    x3       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps4_1      d4_1     sel1     mp4_1    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns4_1      d4_1     sel1     mn4_1    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc4_1      mn4_1    x3       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R4_1        d4_1     s4       {24meg*rfac}
Npc4_2      mp4_2    x3       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps4_2      d4_2     sel2     mp4_2    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns4_2      d4_2     sel2     mn4_2    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc4_2      mn4_2    x3       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R4_2        d4_2     s4       {12meg*rfac}
Npc4_3      mp4_3    x3       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps4_3      d4_3     sel3     mp4_3    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns4_3      d4_3     sel3     mn4_3    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc4_3      mn4_3    x3       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R4_3        d4_3     s4       {6meg*rfac}
Npc4_4      mp4_4    x3       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps4_4      d4_4     sel4     mp4_4    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns4_4      d4_4     sel4     mn4_4    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc4_4      mn4_4    x3       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R4_4        d4_4     s4       {3meg*rfac}
Npc4_5      mp4_5    x3       vdd      vdd  pmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ weight 32
Nps4_5      d4_5     sel5     mp4_5    vdd  pmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nns4_5      d4_5     sel5     mn4_5    vss  nmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnc4_5      mn4_5    x3       vss      vss  nmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
R4_5        d4_5     s4       {1.5meg*rfac}
Npc4_6      mp4_6    x3       vdd      vdd  pmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ weight 64
Nps4_6      d4_6     sel6     mp4_6    vdd  pmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nns4_6      d4_6     sel6     mn4_6    vss  nmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnc4_6      mn4_6    x3       vss      vss  nmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
R4_6        d4_6     s4       {750k*rfac}
Npc4_7      mp4_7    x3       vdd      vdd  pmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ weight 128
Nps4_7      d4_7     sel7     mp4_7    vdd  pmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nns4_7      d4_7     sel7     mn4_7    vss  nmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nnc4_7      mn4_7    x3       vss      vss  nmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
R4_7        d4_7     s4       {375k*rfac}
Npc4_8      mp4_8    x3       vdd      vdd  pmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07 $ weight 256
Nps4_8      d4_8     sel8     mp4_8    vdd  pmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07
Nns4_8      d4_8     sel8     mn4_8    vss  nmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07
Nnc4_8      mn4_8    x3       vss      vss  nmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07
R4_8        d4_8     s4       {187.5k*rfac}
Ncl4_p      x4       s4       vdd      vdd  pmos_slvt nfin=4      l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ gate load sets the slow-node delay
Ncl4_n      x4       s4       vss      vss  nmos_slvt nfin=4      l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ matched to the pull-up
Cw_db4      db4      vss {0.15f*wire*cfac}
Cw_s4       s4       vss {0.15f*wire*cfac}
Cw_mp4_0    mp4_0    vss {0.15f*wire*cfac}
Cw_mn4_0    mn4_0    vss {0.15f*wire*cfac}
Cw_d4_0     d4_0     vss {0.15f*wire*cfac}
Cw_mp4_1    mp4_1    vss {0.15f*wire*cfac}
Cw_mn4_1    mn4_1    vss {0.15f*wire*cfac}
Cw_d4_1     d4_1     vss {0.15f*wire*cfac}
Cw_mp4_2    mp4_2    vss {0.15f*wire*cfac}
Cw_mn4_2    mn4_2    vss {0.15f*wire*cfac}
Cw_d4_2     d4_2     vss {0.15f*wire*cfac}
Cw_mp4_3    mp4_3    vss {0.15f*wire*cfac}
Cw_mn4_3    mn4_3    vss {0.15f*wire*cfac}
Cw_d4_3     d4_3     vss {0.15f*wire*cfac}
Cw_mp4_4    mp4_4    vss {0.15f*wire*cfac}
Cw_mn4_4    mn4_4    vss {0.15f*wire*cfac}
Cw_d4_4     d4_4     vss {0.15f*wire*cfac}
Cw_mp4_5    mp4_5    vss {0.15f*wire*cfac}
Cw_mn4_5    mn4_5    vss {0.15f*wire*cfac}
Cw_d4_5     d4_5     vss {0.15f*wire*cfac}
Cw_mp4_6    mp4_6    vss {0.15f*wire*cfac}
Cw_mn4_6    mn4_6    vss {0.15f*wire*cfac}
Cw_d4_6     d4_6     vss {0.15f*wire*cfac}
Cw_mp4_7    mp4_7    vss {0.15f*wire*cfac}
Cw_mn4_7    mn4_7    vss {0.15f*wire*cfac}
Cw_d4_7     d4_7     vss {0.15f*wire*cfac}
Cw_mp4_8    mp4_8    vss {0.15f*wire*cfac}
Cw_mn4_8    mn4_8    vss {0.15f*wire*cfac}
Cw_d4_8     d4_8     vss {0.15f*wire*cfac}
Cw_x4       x4       vss {0.15f*wire*cfac}

* ----------------------------------------------------------------------------
* Skew cell 5
* ----------------------------------------------------------------------------
Nb5_p       db5      x4       vdd      vdd  pmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ base leg, always on
Nb5_n       db5      x4       vss      vss  nmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ base leg, always on
Rb5         db5      s5       {37.5734k*rfac} $ base conductance 2.5 times the code span
Npc5_0      mp5_0    x4       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ weight 1
Nps5_0      d5_0     sel0     mp5_0    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns5_0      d5_0     sel0     mn5_0    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc5_0      mn5_0    x4       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R5_0        d5_0     s5       {48meg*rfac}
Npc5_1      mp5_1    x4       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps5_1      d5_1     sel1     mp5_1    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns5_1      d5_1     sel1     mn5_1    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc5_1      mn5_1    x4       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R5_1        d5_1     s5       {24meg*rfac}
Npc5_2      mp5_2    x4       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps5_2      d5_2     sel2     mp5_2    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns5_2      d5_2     sel2     mn5_2    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc5_2      mn5_2    x4       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R5_2        d5_2     s5       {12meg*rfac}
Npc5_3      mp5_3    x4       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps5_3      d5_3     sel3     mp5_3    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns5_3      d5_3     sel3     mn5_3    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc5_3      mn5_3    x4       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R5_3        d5_3     s5       {6meg*rfac}
Npc5_4      mp5_4    x4       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps5_4      d5_4     sel4     mp5_4    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns5_4      d5_4     sel4     mn5_4    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc5_4      mn5_4    x4       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R5_4        d5_4     s5       {3meg*rfac}
Npc5_5      mp5_5    x4       vdd      vdd  pmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ weight 32
Nps5_5      d5_5     sel5     mp5_5    vdd  pmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nns5_5      d5_5     sel5     mn5_5    vss  nmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnc5_5      mn5_5    x4       vss      vss  nmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
R5_5        d5_5     s5       {1.5meg*rfac}
Npc5_6      mp5_6    x4       vdd      vdd  pmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ weight 64
Nps5_6      d5_6     sel6     mp5_6    vdd  pmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nns5_6      d5_6     sel6     mn5_6    vss  nmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnc5_6      mn5_6    x4       vss      vss  nmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
R5_6        d5_6     s5       {750k*rfac}
Npc5_7      mp5_7    x4       vdd      vdd  pmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ weight 128
Nps5_7      d5_7     sel7     mp5_7    vdd  pmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nns5_7      d5_7     sel7     mn5_7    vss  nmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nnc5_7      mn5_7    x4       vss      vss  nmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
R5_7        d5_7     s5       {375k*rfac}
Npc5_8      mp5_8    x4       vdd      vdd  pmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07 $ weight 256
Nps5_8      d5_8     sel8     mp5_8    vdd  pmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07
Nns5_8      d5_8     sel8     mn5_8    vss  nmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07
Nnc5_8      mn5_8    x4       vss      vss  nmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07
R5_8        d5_8     s5       {187.5k*rfac}
Ncl5_p      x5       s5       vdd      vdd  pmos_slvt nfin=4      l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ gate load sets the slow-node delay
Ncl5_n      x5       s5       vss      vss  nmos_slvt nfin=4      l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ matched to the pull-up
Cw_db5      db5      vss {0.15f*wire*cfac}
Cw_s5       s5       vss {0.15f*wire*cfac}
Cw_mp5_0    mp5_0    vss {0.15f*wire*cfac}
Cw_mn5_0    mn5_0    vss {0.15f*wire*cfac}
Cw_d5_0     d5_0     vss {0.15f*wire*cfac}
Cw_mp5_1    mp5_1    vss {0.15f*wire*cfac}
Cw_mn5_1    mn5_1    vss {0.15f*wire*cfac}
Cw_d5_1     d5_1     vss {0.15f*wire*cfac}
Cw_mp5_2    mp5_2    vss {0.15f*wire*cfac}
Cw_mn5_2    mn5_2    vss {0.15f*wire*cfac}
Cw_d5_2     d5_2     vss {0.15f*wire*cfac}
Cw_mp5_3    mp5_3    vss {0.15f*wire*cfac}
Cw_mn5_3    mn5_3    vss {0.15f*wire*cfac}
Cw_d5_3     d5_3     vss {0.15f*wire*cfac}
Cw_mp5_4    mp5_4    vss {0.15f*wire*cfac}
Cw_mn5_4    mn5_4    vss {0.15f*wire*cfac}
Cw_d5_4     d5_4     vss {0.15f*wire*cfac}
Cw_mp5_5    mp5_5    vss {0.15f*wire*cfac}
Cw_mn5_5    mn5_5    vss {0.15f*wire*cfac}
Cw_d5_5     d5_5     vss {0.15f*wire*cfac}
Cw_mp5_6    mp5_6    vss {0.15f*wire*cfac}
Cw_mn5_6    mn5_6    vss {0.15f*wire*cfac}
Cw_d5_6     d5_6     vss {0.15f*wire*cfac}
Cw_mp5_7    mp5_7    vss {0.15f*wire*cfac}
Cw_mn5_7    mn5_7    vss {0.15f*wire*cfac}
Cw_d5_7     d5_7     vss {0.15f*wire*cfac}
Cw_mp5_8    mp5_8    vss {0.15f*wire*cfac}
Cw_mn5_8    mn5_8    vss {0.15f*wire*cfac}
Cw_d5_8     d5_8     vss {0.15f*wire*cfac}
Cw_x5       x5       vss {0.15f*wire*cfac}

* ----------------------------------------------------------------------------
* Skew cell 6
* ----------------------------------------------------------------------------
Nb6_p       db6      x5       vdd      vdd  pmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ base leg, always on
Nb6_n       db6      x5       vss      vss  nmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ base leg, always on
Rb6         db6      s6       {37.5734k*rfac} $ base conductance 2.5 times the code span
Npc6_0      mp6_0    x5       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ weight 1
Nps6_0      d6_0     sel0     mp6_0    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns6_0      d6_0     sel0     mn6_0    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc6_0      mn6_0    x5       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R6_0        d6_0     s6       {48meg*rfac}
Npc6_1      mp6_1    x5       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps6_1      d6_1     sel1     mp6_1    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns6_1      d6_1     sel1     mn6_1    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc6_1      mn6_1    x5       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R6_1        d6_1     s6       {24meg*rfac}
Npc6_2      mp6_2    x5       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps6_2      d6_2     sel2     mp6_2    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns6_2      d6_2     sel2     mn6_2    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc6_2      mn6_2    x5       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R6_2        d6_2     s6       {12meg*rfac}
Npc6_3      mp6_3    x5       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps6_3      d6_3     sel3     mp6_3    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns6_3      d6_3     sel3     mn6_3    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc6_3      mn6_3    x5       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R6_3        d6_3     s6       {6meg*rfac}
Npc6_4      mp6_4    x5       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nps6_4      d6_4     sel4     mp6_4    vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nns6_4      d6_4     sel4     mn6_4    vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnc6_4      mn6_4    x5       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
R6_4        d6_4     s6       {3meg*rfac}
Npc6_5      mp6_5    x5       vdd      vdd  pmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ weight 32
Nps6_5      d6_5     sel5     mp6_5    vdd  pmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nns6_5      d6_5     sel5     mn6_5    vss  nmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnc6_5      mn6_5    x5       vss      vss  nmos_slvt nfin=1 nf=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
R6_5        d6_5     s6       {1.5meg*rfac}
Npc6_6      mp6_6    x5       vdd      vdd  pmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ weight 64
Nps6_6      d6_6     sel6     mp6_6    vdd  pmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nns6_6      d6_6     sel6     mn6_6    vss  nmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nnc6_6      mn6_6    x5       vss      vss  nmos_slvt nfin=1 nf=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
R6_6        d6_6     s6       {750k*rfac}
Npc6_7      mp6_7    x5       vdd      vdd  pmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ weight 128
Nps6_7      d6_7     sel7     mp6_7    vdd  pmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nns6_7      d6_7     sel7     mn6_7    vss  nmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nnc6_7      mn6_7    x5       vss      vss  nmos_slvt nfin=1 nf=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
R6_7        d6_7     s6       {375k*rfac}
Npc6_8      mp6_8    x5       vdd      vdd  pmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07 $ weight 256
Nps6_8      d6_8     sel8     mp6_8    vdd  pmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07
Nns6_8      d6_8     sel8     mn6_8    vss  nmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07
Nnc6_8      mn6_8    x5       vss      vss  nmos_slvt nfin=1 nf=16 l=20n asej=1.17e-14 adej=1.17e-14 psej=8.64e-07 pdej=8.64e-07
R6_8        d6_8     s6       {187.5k*rfac}
Ncl6_p      x6       s6       vdd      vdd  pmos_slvt nfin=4      l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ gate load sets the slow-node delay
Ncl6_n      x6       s6       vss      vss  nmos_slvt nfin=4      l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ matched to the pull-up
Cw_db6      db6      vss {0.15f*wire*cfac}
Cw_s6       s6       vss {0.15f*wire*cfac}
Cw_mp6_0    mp6_0    vss {0.15f*wire*cfac}
Cw_mn6_0    mn6_0    vss {0.15f*wire*cfac}
Cw_d6_0     d6_0     vss {0.15f*wire*cfac}
Cw_mp6_1    mp6_1    vss {0.15f*wire*cfac}
Cw_mn6_1    mn6_1    vss {0.15f*wire*cfac}
Cw_d6_1     d6_1     vss {0.15f*wire*cfac}
Cw_mp6_2    mp6_2    vss {0.15f*wire*cfac}
Cw_mn6_2    mn6_2    vss {0.15f*wire*cfac}
Cw_d6_2     d6_2     vss {0.15f*wire*cfac}
Cw_mp6_3    mp6_3    vss {0.15f*wire*cfac}
Cw_mn6_3    mn6_3    vss {0.15f*wire*cfac}
Cw_d6_3     d6_3     vss {0.15f*wire*cfac}
Cw_mp6_4    mp6_4    vss {0.15f*wire*cfac}
Cw_mn6_4    mn6_4    vss {0.15f*wire*cfac}
Cw_d6_4     d6_4     vss {0.15f*wire*cfac}
Cw_mp6_5    mp6_5    vss {0.15f*wire*cfac}
Cw_mn6_5    mn6_5    vss {0.15f*wire*cfac}
Cw_d6_5     d6_5     vss {0.15f*wire*cfac}
Cw_mp6_6    mp6_6    vss {0.15f*wire*cfac}
Cw_mn6_6    mn6_6    vss {0.15f*wire*cfac}
Cw_d6_6     d6_6     vss {0.15f*wire*cfac}
Cw_mp6_7    mp6_7    vss {0.15f*wire*cfac}
Cw_mn6_7    mn6_7    vss {0.15f*wire*cfac}
Cw_d6_7     d6_7     vss {0.15f*wire*cfac}
Cw_mp6_8    mp6_8    vss {0.15f*wire*cfac}
Cw_mn6_8    mn6_8    vss {0.15f*wire*cfac}
Cw_d6_8     d6_8     vss {0.15f*wire*cfac}

* ----------------------------------------------------------------------------
* Complementary outputs
* ----------------------------------------------------------------------------
Nob_p       ob1      x6       vdd      vdd  pmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ first of two inverters to ckb
Nob_n       ob1      x6       vss      vss  nmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nobo_p      ckb      ob1      vdd      vdd  pmos_slvt nfin=3      l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07 $ drives doubler and detector
Nobo_n      ckb      ob1      vss      vss  nmos_slvt nfin=3      l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07
* An always-on transmission gate stands in for the extra inverter of the ckb path.
Not_p       ot1      vss      x6       vdd  pmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ matches one inverter delay
Not_n       ot1      vdd      x6       vss  nmos_slvt nfin=2      l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Noto_p      ck       ot1      vdd      vdd  pmos_slvt nfin=3      l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07 $ drives doubler and detector
Noto_n      ck       ot1      vss      vss  nmos_slvt nfin=3      l=20n asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07
* weak cross-coupled pair
Nxa_p       ckb      ck       vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ pulls the two crossings together
Nxa_n       ckb      ck       vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nxb_p       ck       ckb      vdd      vdd  pmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nxb_n       ck       ckb      vss      vss  nmos_slvt nfin=1      l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Cw_x6       x6       vss {0.15f*wire*cfac}
Cw_ob1      ob1      vss {0.15f*wire*cfac}
Cw_ot1      ot1      vss {0.15f*wire*cfac}

.ends dcc_skew
