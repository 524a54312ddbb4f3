* ----------------------------------------------------------------------------
* div4.sp   TSPC divide-by-4 from two divide-by-2 stages
* ----------------------------------------------------------------------------

.subckt div4 clk q vdd vss

* ----------------------------------------------------------------------------
* First divide-by-2, clocked by clk
* ----------------------------------------------------------------------------
* Each stage is a positive-edge TSPC flop whose inverted output q1 (q2) is
* fed back to its own data input. The loop toggles from any stored state, so
* no reset is needed at power-up. Both stages use lvt because slvt leakage
* at ss and 100 C drained the dynamic nodes below 0.4 GHz input.
N1p1 x1p  q1  vdd  vdd pmos_lvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: series pull-up keeps pace with the clock
N1p2 x1   clk x1p  vdd pmos_lvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: series with N1p1
N1n1 x1   q1  vss  vss nmos_lvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8   $ minimum: single pull-down
N1p3 y1   clk vdd  vdd pmos_lvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8   $ minimum: precharge
N1n2 y1   x1  y1n  vss nmos_lvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: fast evaluate through the stack
N1n3 y1n  clk vss  vss nmos_lvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: fast evaluate through the stack
N1p4 q1   y1  vdd  vdd pmos_lvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: drives feedback and the second stage clock
N1n4 q1   clk q1n  vss nmos_lvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: drives feedback and the second stage clock
N1n5 q1n  y1  vss  vss nmos_lvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: drives feedback and the second stage clock

* ----------------------------------------------------------------------------
* Second divide-by-2, clocked by q1
* ----------------------------------------------------------------------------
N2p1 x2p  q2  vdd  vdd pmos_lvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8   $ minimum: half the input rate
N2p2 x2   q1  x2p  vdd pmos_lvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8   $ minimum: half the input rate
N2n1 x2   q2  vss  vss nmos_lvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8   $ minimum: half the input rate
N2p3 y2   q1  vdd  vdd pmos_lvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8   $ minimum: precharge
N2n2 y2   x2  y2n  vss nmos_lvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8   $ minimum: half the input rate
N2n3 y2n  q1  vss  vss nmos_lvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8   $ minimum: half the input rate
N2p4 q2   y2  vdd  vdd pmos_lvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8   $ minimum: light output load
N2n4 q2   q1  q2n  vss nmos_lvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8   $ minimum: light output load
N2n5 q2n  y2  vss  vss nmos_lvt nfin=1 l=20n asej=7.3e-16  adej=7.3e-16  psej=5.4e-8  pdej=5.4e-8   $ minimum: light output load

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
* q2 floats while q1 is low, so q is taken through a static inverter.
Nop  q    q2  vdd  vdd pmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: drives the logic clock tree input
Non  q    q2  vss  vss nmos_slvt nfin=2 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7  $ 2 fins: drives the logic clock tree input

* ----------------------------------------------------------------------------
* Local wire loads
* ----------------------------------------------------------------------------
Cw_x1p  x1p  vss {0.15f*wire*cfac}
Cw_x1   x1   vss {0.15f*wire*cfac}
Cw_y1   y1   vss {0.15f*wire*cfac}
Cw_y1n  y1n  vss {0.15f*wire*cfac}
Cw_q1   q1   vss {0.15f*wire*cfac}
Cw_q1n  q1n  vss {0.15f*wire*cfac}
Cw_x2p  x2p  vss {0.15f*wire*cfac}
Cw_x2   x2   vss {0.15f*wire*cfac}
Cw_y2   y2   vss {0.15f*wire*cfac}
Cw_y2n  y2n  vss {0.15f*wire*cfac}
Cw_q2   q2   vss {0.15f*wire*cfac}
Cw_q2n  q2n  vss {0.15f*wire*cfac}

.ends div4
