* ----------------------------------------------------------------------------
* doubler.sp   Edge doubler testbench at 1.0 GHz
* ----------------------------------------------------------------------------
* A wrapper deck supplies the corner header ahead of this file: the model
* include, .param vdd rfac cfac wire, and .temp.

.include ../circuits/doubler.sp

.subckt bench_inv in out vdd vss
Np out in vdd vdd pmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: clock driver stage
Nn out in vss vss nmos_slvt nfin=4 l=20n asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7  $ 4 fins: clock driver stage
.ends bench_inv

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdrv   vdd_drv 0 {vdd}
Vdut   vdd     0 {vdd}
Vmid   mid     0 {vdd/2}

* ----------------------------------------------------------------------------
* Complementary clocks, 50 ohm source, 30 ps 10-90% edges
* ----------------------------------------------------------------------------
Vck    ck_src  0 pulse(0 {vdd} 170p 37.5p 37.5p 462.5p 1n)
Vckb   ckb_src 0 pulse({vdd} 0 170p 37.5p 37.5p 462.5p 1n)
Rck    ck_src  ck_pin  {50*rfac}
Rckb   ckb_src ckb_pin {50*rfac}
Xck1   ck_pin  ck_mid  vdd_drv 0 bench_inv
Xck2   ck_mid  ck      vdd_drv 0 bench_inv
Xckb1  ckb_pin ckb_mid vdd_drv 0 bench_inv
Xckb2  ckb_mid ckb     vdd_drv 0 bench_inv
Cw_ck  ck      0 {0.5f*wire*cfac}
Cw_ckb ckb     0 {0.5f*wire*cfac}

* ----------------------------------------------------------------------------
* Injection enable, high for four input cycles, then low
* ----------------------------------------------------------------------------
Ven    inj_en  0 pwl(0 {vdd} 2.55n {vdd} 2.57n 0)

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------
Xdut   ck ckb inj_en 0 pulse tap_mid vdd 0 doubler

Ninj   mid pulse mid 0 nmos_slvt nfin=16 l=20n asej=1.168e-14 adej=1.168e-14 psej=8.64e-7 pdej=8.64e-7  $ injector gate load
Cw_pulse pulse 0 {0.5f*wire*cfac}
Xtap   tap_mid tap_load vdd_drv 0 bench_inv
Cw_tap tap_mid 0 {0.5f*wire*cfac}

.options method=trap

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
* Pulses are counted on the sampled waveform. Width and spacing come from
* interpolated crossings of vdd/2. The enabled window skips the first edge.
.control
tran 1p 4.6n 0 1p

let half      = v(vdd)[0]/2
let period    = 1e-9
let on_start  = 0.45e-9
let on_stop   = 2.55e-9
let off_start = 2.55e-9
let off_stop  = 4.6e-9

let high  = v(pulse) gt half
let count = length(high)
let rises = (high[1,count-1] - high[0,count-2]) gt 0.5
let times = time[1,count-1]
let on_rises  = rises*(times gt on_start)*(times lt on_stop)
let off_rises = rises*(times gt off_start)*(times lt off_stop)
let pulses_enabled  = mean(on_rises)*(count-1)
let pulses_disabled = mean(off_rises)*(count-1)
echo "pulses_enabled = $&pulses_enabled"
echo "pulses_disabled = $&pulses_disabled"

let width_sum   = 0
let width_min   = 1
let width_max   = 0
let spacing_max = 0
let centre_last = 0
let k = 1
while k <= pulses_enabled
  meas tran t_rise when v(pulse)=$&half rise=$&k from=$&on_start
  meas tran t_fall when v(pulse)=$&half fall=$&k from=$&on_start
  let width  = t_fall - t_rise
  let centre = (t_fall + t_rise)/2
  let width_sum = width_sum + width
  if width < width_min
    let width_min = width
  end
  if width > width_max
    let width_max = width
  end
  if k > 1
    let spacing_error = abs(centre - centre_last - period/2)
    if spacing_error > spacing_max
      let spacing_max = spacing_error
    end
  end
  let centre_last = centre
  let k = k + 1
end

let measured = pulses_enabled
if measured < 1
  let measured  = 1
  let width_min = 0
end
let width_ps         = 1e12*width_sum/measured
let width_min_ps     = 1e12*width_min
let width_max_ps     = 1e12*width_max
let spacing_error_ps = 1e12*spacing_max
echo "width_ps = $&width_ps"
echo "width_min_ps = $&width_min_ps"
echo "width_max_ps = $&width_max_ps"
echo "spacing_error_ps = $&spacing_error_ps"

meas tran supply_current avg i(Vdut) from=0.5e-9 to=2.5e-9
let power_mw = -1e3*supply_current*v(vdd)[0]
echo "power_mw = $&power_mw"
.endc

.end
