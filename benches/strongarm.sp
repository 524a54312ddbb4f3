* ----------------------------------------------------------------------------
* strongarm.sp   Comparator resolution testbench, 1 mV inputs
* ----------------------------------------------------------------------------
* A wrapper deck supplies the corner header ahead of this file: the model
* include, .param vdd rfac cfac wire, and .temp.

.include ../circuits/strongarm.sp

.subckt bench_inv in out vdd vss
Np out in vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: clock driver stage
Nn out in vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: clock driver stage
.ends bench_inv

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdrv   vdd_drv 0 {vdd}
Vd3    vdd3    0 {vdd}
Vd5    vdd5    0 {vdd}

* ----------------------------------------------------------------------------
* Clock, 1 GHz, rising at 0.5 ns within each cycle
* ----------------------------------------------------------------------------
Vck    ck_src  0 pulse({vdd} 0 0.48n 20p 20p 480p 1n)
Xck    ck_src  clk vdd_drv 0 bench_inv
Cw_clk clk     0 {0.5f*wire*cfac}

* ----------------------------------------------------------------------------
* Inputs, +1 mV and -1 mV in turn, changed while clk is low
* ----------------------------------------------------------------------------
Vp3 p3 0 pwl(0 0.3005 1.1n 0.3005 1.102n 0.2995 2.1n 0.2995 2.102n 0.3005 3.1n 0.3005 3.102n 0.2995 4.1n 0.2995 4.102n 0.3005)
Vn3 n3 0 pwl(0 0.2995 1.1n 0.2995 1.102n 0.3005 2.1n 0.3005 2.102n 0.2995 3.1n 0.2995 3.102n 0.3005 4.1n 0.3005 4.102n 0.2995)
Vp5 p5 0 pwl(0 0.5005 1.1n 0.5005 1.102n 0.4995 2.1n 0.4995 2.102n 0.5005 3.1n 0.5005 3.102n 0.4995 4.1n 0.4995 4.102n 0.5005)
Vn5 n5 0 pwl(0 0.4995 1.1n 0.4995 1.102n 0.5005 2.1n 0.5005 2.102n 0.4995 3.1n 0.4995 3.102n 0.5005 4.1n 0.5005 4.102n 0.4995)

* ----------------------------------------------------------------------------
* Comparators under test and loads
* ----------------------------------------------------------------------------
Xcmp3  clk p3 n3 q3 qb3 xp3 xn3 vdd3 0 strongarm
Xcmp5  clk p5 n5 q5 qb5 xp5 xn5 vdd5 0 strongarm
Xq3    q3  q3_load  vdd_drv 0 bench_inv
Xqb3   qb3 qb3_load vdd_drv 0 bench_inv
Xq5    q5  q5_load  vdd_drv 0 bench_inv
Xqb5   qb5 qb5_load vdd_drv 0 bench_inv
Cw_q3  q3  0 {0.5f*wire*cfac}
Cw_qb3 qb3 0 {0.5f*wire*cfac}
Cw_q5  q5  0 {0.5f*wire*cfac}
Cw_qb5 qb5 0 {0.5f*wire*cfac}

.options method=trap

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
* Each decision flips the latch, so every delay is from the clk pin rising to
* the new output rising, both at vdd/2.
.control
tran 1p 5n 0 1p

let half = v(vdd_drv)[0]/2
let supply = v(vdd_drv)[0]
let worst = 0

foreach cycle 1 2 3 4
  let start = $cycle*1e-9 + 0.4e-9
  meas tran tclk when v(clk)=$&half rise=1 from=$&start
  if $cycle % 2 = 0
    meas tran t3 when v(q3)=$&half rise=1 from=$&start
    meas tran t5 when v(q5)=$&half rise=1 from=$&start
  else
    meas tran t3 when v(qb3)=$&half rise=1 from=$&start
    meas tran t5 when v(qb5)=$&half rise=1 from=$&start
  end
  let d3 = t3 - tclk
  let d5 = t5 - tclk
  if d3 > worst
    let worst = d3
  end
  if d5 > worst
    let worst = d5
  end
end

meas tran i3 avg i(Vd3) from=1n to=5n
meas tran i5 avg i(Vd5) from=1n to=5n
let resolve = 1e12*worst
let power3 = -1e6*i3*supply
let power5 = -1e6*i5*supply

echo "resolve_1mv_ps = $&resolve"
echo "power_cm300_uw = $&power3"
echo "power_cm500_uw = $&power5"
.endc

.end
