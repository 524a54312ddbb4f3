* ----------------------------------------------------------------------------
* ring.sp   Ring tuning range over bands and DAC ends
* ----------------------------------------------------------------------------

.include ../circuits/ring.sp
.include ../circuits/cml2cmos.sp
.include lane_load.sp

.param code=0 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0

* ----------------------------------------------------------------------------
* Supply and codes
* ----------------------------------------------------------------------------

Vsupply vdd 0 {vdd}
Vpulse  pulse   0 0
Venable ring_en 0 {vdd}

Vband0 band0 0 {vdd*bit0}
Vband1 band1 0 {vdd*bit1}
Vband2 band2 0 {vdd*bit2}
Vband3 band3 0 {vdd*bit3}
Vband4 band4 0 {vdd*bit4}

Vdac0 dac0 0 {vdd*code}
Vdac1 dac1 0 {vdd*code}
Vdac2 dac2 0 {vdd*code}
Vdac3 dac3 0 {vdd*code}
Vdac4 dac4 0 {vdd*code}
Vdac5 dac5 0 {vdd*code}
Vdac6 dac6 0 {vdd*code}
Vdac7 dac7 0 {vdd*code}
Vdac8 dac8 0 {vdd*code}
Vdac9 dac9 0 {vdd*code}

* ----------------------------------------------------------------------------
* Ring, converters and lane loads
* ----------------------------------------------------------------------------

Xring pulse band0 band1 band2 band3 band4 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ ring_en s0p s0n s1p s1n s2p s2n s3p s3n vdd 0 ring

Xck0   s0p s0n ck0   vdd 0 cml2cmos
Xck180 s0n s0p ck180 vdd 0 cml2cmos
Xck90  s2p s2n ck90  vdd 0 cml2cmos
Xck270 s2n s2p ck270 vdd 0 cml2cmos
Xdum1p s1p s1n dum1p vdd 0 cml2cmos
Xdum1n s1n s1p dum1n vdd 0 cml2cmos
Xdum3p s3p s3n dum3p vdd 0 cml2cmos
Xdum3n s3n s3p dum3n vdd 0 cml2cmos

Xload0   ck0   vdd 0 lane_load
Xload90  ck90  vdd 0 lane_load
Xload180 ck180 vdd 0 lane_load
Xload270 ck270 vdd 0 lane_load

* The kick starts the ring in its running mode, so no start-up time is lost
* waiting for noise to leave the metastable point.
.ic v(s0p)=0.5 v(s0n)=0

.options method=trap

* ----------------------------------------------------------------------------
* Band and code sweep
* ----------------------------------------------------------------------------

.control
setplot const
let fslow = vector(32)
let ffast = vector(32)
let band = 0
while band < 32
  setplot const
  let bits = band
  let b0 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let b1 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let b2 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let b3 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let b4 = bits - 2*floor(bits/2)
  alterparam bit0=$&b0
  alterparam bit1=$&b1
  alterparam bit2=$&b2
  alterparam bit3=$&b3
  alterparam bit4=$&b4
  foreach dacend 0 1
    alterparam code=$dacend
    reset
    tran 1p 3n 0 1p
    let t_rise = -1
    let t_fall = -1
    meas tran t_rise when v(s0p)=v(s0n) rise=last
    meas tran t_fall when v(s0p)=v(s0n) fall=last
    meas tran v_top avg v(xring.vtop) from=2n to=3n
    meas tran i_ring avg i(vsupply) from=2n to=3n
    let f_run = 0
    if t_rise > 0 & t_fall > 0
      let period = 2*abs(t_rise - t_fall)
      let cycles = floor((t_rise - 1.2e-9)/period)
      if cycles > 0
        let t_from = t_rise - (cycles + 0.5)*period
        let t_first = -1
        meas tran t_first when v(s0p)=v(s0n) rise=1 td=$&t_from
        if t_first > 0
          let f_run = 1e-9*cycles/(t_rise - t_first)
        end
      end
    end
    set f_text = $&f_run
    set vtop_text = $&v_top
    set current_text = $&i_ring
    destroy all
    setplot const
    if $dacend = 0
      let fslow[band] = $f_text
    else
      let ffast[band] = $f_text
    end
    echo band $&band code $dacend ghz $f_text vtop $vtop_text supply $current_text
  end
  let band = band + 1
end

* range and overlap
let lowest  = fslow[0]
let highest = ffast[0]
let overlap = 1e3
let k = 0
while k < 32
  if fslow[k] < lowest
    let lowest = fslow[k]
  end
  if ffast[k] > highest
    let highest = ffast[k]
  end
  if k < 31
    let top    = ffast[k]
    let bottom = fslow[k]
    if ffast[k+1] < top
      let top = ffast[k+1]
    end
    if fslow[k+1] > bottom
      let bottom = fslow[k+1]
    end
    let narrow = ffast[k] - fslow[k]
    if ffast[k+1] - fslow[k+1] < narrow
      let narrow = ffast[k+1] - fslow[k+1]
    end
    let share = 0
    if narrow > 0
      let share = 100*(top - bottom)/narrow
    end
    if share < overlap
      let overlap = share
    end
  end
  let k = k + 1
end
echo f_min_ghz = $&lowest
echo f_max_ghz = $&highest
echo overlap_min_pct = $&overlap
rusage totalcputime
.endc

.end
