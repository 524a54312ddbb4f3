* ----------------------------------------------------------------------------
* cml2cmos.sp   Converter testbench at 3.2 and 4.8 GHz
* ----------------------------------------------------------------------------
* A wrapper deck supplies the corner header ahead of this file: the model
* include, .param vdd rfac cfac wire, and .temp.

.include ../circuits/ring_stage.sp
.include ../circuits/cml2cmos.sp
.include lane_load.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vsrc   vsrc    0 {vdd}
Vtop   vtop    0 0.55
Vd32   vdd32   0 {vdd}
Vd48   vdd48   0 {vdd}
Vrest  vrest   0 {vdd}

* ----------------------------------------------------------------------------
* Ring-like sources
* ----------------------------------------------------------------------------
* Two ring stages in series shape an ideal clock into the ring's own slewed
* swing. The node capacitors stand in for the band bank at each frequency.
Va32   a32p    0 pulse(0 0.55 0 20p 20p 136.25p 312.5p)
Vb32   a32n    0 pulse(0.55 0 0 20p 20p 136.25p 312.5p)
Xr32a  a32p a32n b32p b32n vtop vsrc 0 ring_stage
Xr32b  b32p b32n c32p c32n vtop vsrc 0 ring_stage
Cb32bp b32p    0 {7.8f*cfac}
Cb32bn b32n    0 {7.8f*cfac}
Cb32cp c32p    0 {7.8f*cfac}
Cb32cn c32n    0 {7.8f*cfac}

Va48   a48p    0 pulse(0 0.55 0 20p 20p 84.17p 208.33p)
Vb48   a48n    0 pulse(0.55 0 0 20p 20p 84.17p 208.33p)
Xr48a  a48p a48n b48p b48n vtop vsrc 0 ring_stage
Xr48b  b48p b48n c48p c48n vtop vsrc 0 ring_stage
Cb48bp b48p    0 {4.6f*cfac}
Cb48bn b48n    0 {4.6f*cfac}
Cb48cp c48p    0 {4.6f*cfac}
Cb48cn c48n    0 {4.6f*cfac}

* ----------------------------------------------------------------------------
* Converters under test, complements and lane loads
* ----------------------------------------------------------------------------
* The complement converter loads each ring node as the ring's second converter does.
Xc32   c32p c32n o32  vdd32 0 cml2cmos
Xc32b  c32n c32p o32b vrest 0 cml2cmos
Xl32   o32  vrest 0 lane_load
Xl32b  o32b vrest 0 lane_load

Xc48   c48p c48n o48  vdd48 0 cml2cmos
Xc48b  c48n c48p o48b vrest 0 cml2cmos
Xl48   o48  vrest 0 lane_load
Xl48b  o48b vrest 0 lane_load

Cw_o32  o32  0 {0.5f*wire*cfac}
Cw_o32b o32b 0 {0.5f*wire*cfac}
Cw_o48  o48  0 {0.5f*wire*cfac}
Cw_o48b o48b 0 {0.5f*wire*cfac}

.options method=trap

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
* Duty and power are taken over whole cycles after 1.5 ns of settling.
.control
tran 0.5p 4.2n 0 0.5p

let half = v(vsrc)[0]/2
let supply = v(vsrc)[0]

meas tran r32a when v(o32)=$&half  rise=6
meas tran r32b when v(o32)=$&half  rise=12
meas tran f32a when v(o32)=$&half  fall=1 from=$&r32a
meas tran g32a when v(o32b)=$&half rise=1 from=$&r32a
meas tran h32a when v(o32b)=$&half fall=1 from=$&r32a
meas tran i32  avg i(Vd32) from=$&r32a to=$&r32b

meas tran r48a when v(o48)=$&half  rise=8
meas tran r48b when v(o48)=$&half  rise=17
meas tran f48a when v(o48)=$&half  fall=1 from=$&r48a
meas tran g48a when v(o48b)=$&half rise=1 from=$&r48a
meas tran h48a when v(o48b)=$&half fall=1 from=$&r48a
meas tran i48  avg i(Vd48) from=$&r48a to=$&r48b

let period32 = (r32b - r32a)/6
let period48 = (r48b - r48a)/9
let duty32  = 100*(f32a - r32a)/period32
let duty48  = 100*(f48a - r48a)/period48
let dutyb32 = 100*(h32a - g32a)/period32
let dutyb48 = 100*(h48a - g48a)/period48
if dutyb32 < 0
  let dutyb32 = dutyb32 + 100
end
if dutyb48 < 0
  let dutyb48 = dutyb48 + 100
end
let freq32  = 1e-9/period32
let freq48  = 1e-9/period48
let power32 = -1e6*i32*supply
let power48 = -1e6*i48*supply

echo "freq_3g2_ghz = $&freq32"
echo "duty_3g2_pct = $&duty32"
echo "duty_b_3g2_pct = $&dutyb32"
echo "power_3g2_uw = $&power32"
echo "freq_4g8_ghz = $&freq48"
echo "duty_4g8_pct = $&duty48"
echo "duty_b_4g8_pct = $&dutyb48"
echo "power_4g8_uw = $&power48"
.endc

.end
