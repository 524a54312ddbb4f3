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
* Injection enable and skip
* ----------------------------------------------------------------------------
* inj_en is high for four input cycles, low for two, then high again while skip
* covers the pulse of the falling input edge at 5.67 ns.
Ven    inj_en  0 pwl(0 {vdd} 2.55n {vdd} 2.57n 0 4.55n 0 4.57n {vdd})
Vskip  skip    0 pwl(0 0 5.40n 0 5.42n {vdd} 5.90n {vdd} 5.92n 0)

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------
Xdut   ck ckb inj_en skip pulse tap_mid vdd 0 doubler

Ninj   mid pulse mid 0 nmos_slvt nfin=8 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7  $ injector gate load
Cw_pulse pulse 0 {0.5f*wire*cfac}
Ntapp  tap_load tap_mid vdd_drv vdd_drv pmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ bb_gate input inverter
Ntapn  tap_load tap_mid 0 0 nmos_lvt nfin=1 l=20n asej=7.3e-16 adej=7.3e-16 psej=5.4e-8 pdej=5.4e-8  $ bb_gate input inverter
Cw_tap tap_mid 0 {0.5f*wire*cfac}

.options method=trap

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
* Pulses are counted on the sampled waveform. Width and spacing come from
* interpolated crossings of vdd/2. The enabled window skips the first edge.
* marker_delay_ps is the tap_mid rising edge less the pulse centre.
.control
tran 0.5p 6.6n 0 0.5p

let half      = v(vdd)[0]/2
let period    = 1e-9
let on_start  = 0.45e-9
let on_stop   = 2.55e-9
let off_start = 2.55e-9
let off_stop  = 4.55e-9
let skip_start = 4.6e-9
let skip_stop  = 6.6e-9
let skip_on    = 5.40e-9
let skip_off   = 5.95e-9

let high  = v(pulse) gt half
let count = length(high)
let rises = (high[1,count-1] - high[0,count-2]) gt 0.5
let times = time[1,count-1]
let on_rises  = rises*(times gt on_start)*(times lt on_stop)
let off_rises = rises*(times gt off_start)*(times lt off_stop)
let pulses_enabled  = mean(on_rises)*(count-1)
let pulses_disabled = mean(off_rises)*(count-1)
echo "pulses_enabled = $&pulses_enabled"
let skip_rises = rises*(times gt skip_start)*(times lt skip_stop)
let hit_rises  = rises*(times gt skip_on)*(times lt skip_off)
let pulses_skip     = mean(skip_rises)*(count-1)
let pulses_in_skip  = mean(hit_rises)*(count-1)
echo "pulses_disabled = $&pulses_disabled"
echo "pulses_skip = $&pulses_skip"
echo "pulses_in_skip = $&pulses_in_skip"

let width_sum   = 0
let width_min   = 1
let width_max   = 0
let spacing_max = 0
let centre_last = 0
let lead_sum    = 0
let k = 1
while k <= pulses_enabled
  meas tran t_rise when v(pulse)=$&half rise=$&k from=$&on_start
  meas tran t_fall when v(pulse)=$&half fall=$&k from=$&on_start
  let width  = t_fall - t_rise
  let centre = (t_fall + t_rise)/2
  let width_sum = width_sum + width
  meas tran t_mark when v(tap_mid)=$&half rise=$&k from=$&on_start
  let lead_sum = lead_sum + t_mark - centre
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
let marker_delay_ps  = 1e12*lead_sum/measured
echo "width_ps = $&width_ps"
echo "width_min_ps = $&width_min_ps"
echo "width_max_ps = $&width_max_ps"
echo "spacing_error_ps = $&spacing_error_ps"
echo "marker_delay_ps = $&marker_delay_ps"

* neighbours of the skipped pulse, 5.17 ns and 6.17 ns edges
meas tran n1_rise when v(pulse)=$&half rise=1 from=5.1e-9
meas tran n1_fall when v(pulse)=$&half fall=1 from=5.1e-9
meas tran n2_rise when v(pulse)=$&half rise=1 from=6.1e-9
meas tran n2_fall when v(pulse)=$&half fall=1 from=6.1e-9
let neighbour_width_ps = 1e12*min(n1_fall - n1_rise, n2_fall - n2_rise)
echo "neighbour_width_ps = $&neighbour_width_ps"

meas tran supply_current avg i(Vdut) from=0.5e-9 to=2.5e-9
let power_mw = -1e3*supply_current*v(vdd)[0]
echo "power_mw = $&power_mw"
.endc

.end
