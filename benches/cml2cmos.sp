* ----------------------------------------------------------------------------
* cml2cmos.sp   Converter testbench with out_swap and lane loads
* ----------------------------------------------------------------------------
* A wrapper deck supplies the corner header ahead of this file: the model
* include, .param vdd rfac cfac wire, and .temp.

.include ../circuits/ring_stage.sp
.include ../circuits/cml2cmos.sp
.include ../circuits/out_swap.sp
.include lane_load.sp

* ----------------------------------------------------------------------------
* Running swing
* ----------------------------------------------------------------------------
* The ring stages run from the vtop that the tuning deck reads at the code for
* 4.8 GHz at each corner, as the outputs bench prints it in its preparation
* (make outputs CORNER=tt, ss and ff, schematic). The corner is told apart by its
* supply. The 3.2 GHz stages use the same level, because the tuning deck read
* 0.4074 V at tt at the code for 3.2 GHz (band 14, dac 472; tune() for 3.2 GHz
* at tt, schematic).
*
*   corner   band   dac   vtop (V)
*   tt       24     501   0.4066
*   ss       29     412   0.3962
*   ff       15     641   0.4168
.param vtop_run = {vdd < 0.68 ? 0.3962 : (vdd > 0.72 ? 0.4168 : 0.4066)}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vsrc   vsrc    0 {vdd}
Vtop   vtop    0 {vtop_run}
Vd32   vdd32   0 {vdd}
Vd48   vdd48   0 {vdd}
Vrest  vrest   0 {vdd}
Vswap  swap    0 0

* ----------------------------------------------------------------------------
* Ring-like sources
* ----------------------------------------------------------------------------
* Two ring stages in series shape ideal clocks into the ring's own slewed
* swing, a quarter period apart. The node capacitors stand in for the band bank
* at each frequency.
.param p32 = 312.5p  p48 = 208.33p
Va32   a32p    0 pulse(0 {vtop_run} 0        20p 20p {p32/2-20p} {p32})
Vb32   a32n    0 pulse({vtop_run} 0 0        20p 20p {p32/2-20p} {p32})
Vc32   a32q    0 pulse(0 {vtop_run} {p32/4}  20p 20p {p32/2-20p} {p32})
Vd32q  a32r    0 pulse({vtop_run} 0 {p32/4}  20p 20p {p32/2-20p} {p32})
Xr32a  a32p a32n b32p b32n vtop vsrc 0 ring_stage
Xr32b  b32p b32n c32p c32n vtop vsrc 0 ring_stage
Xr32c  a32q a32r b32q b32r vtop vsrc 0 ring_stage
Xr32d  b32q b32r c32q c32r vtop vsrc 0 ring_stage
Cb32bp b32p    0 {7.8f*cfac}
Cb32bn b32n    0 {7.8f*cfac}
Cb32cp c32p    0 {7.8f*cfac}
Cb32cn c32n    0 {7.8f*cfac}
Cb32bq b32q    0 {7.8f*cfac}
Cb32br b32r    0 {7.8f*cfac}
Cb32cq c32q    0 {7.8f*cfac}
Cb32cr c32r    0 {7.8f*cfac}

Va48   a48p    0 pulse(0 {vtop_run} 0        20p 20p {p48/2-20p} {p48})
Vb48   a48n    0 pulse({vtop_run} 0 0        20p 20p {p48/2-20p} {p48})
Vc48   a48q    0 pulse(0 {vtop_run} {p48/4}  20p 20p {p48/2-20p} {p48})
Vd48q  a48r    0 pulse({vtop_run} 0 {p48/4}  20p 20p {p48/2-20p} {p48})
Xr48a  a48p a48n b48p b48n vtop vsrc 0 ring_stage
Xr48b  b48p b48n c48p c48n vtop vsrc 0 ring_stage
Xr48c  a48q a48r b48q b48r vtop vsrc 0 ring_stage
Xr48d  b48q b48r c48q c48r vtop vsrc 0 ring_stage
Cb48bp b48p    0 {4.6f*cfac}
Cb48bn b48n    0 {4.6f*cfac}
Cb48cp c48p    0 {4.6f*cfac}
Cb48cn c48n    0 {4.6f*cfac}
Cb48bq b48q    0 {4.6f*cfac}
Cb48br b48r    0 {4.6f*cfac}
Cb48cq c48q    0 {4.6f*cfac}
Cb48cr c48r    0 {4.6f*cfac}

* ----------------------------------------------------------------------------
* Converters, out_swap and lane loads
* ----------------------------------------------------------------------------
* The converter under test has a supply of its own for its power. The other
* three complete the quadrature set, so out_swap and every ring node carry the
* load they carry in the clock core.
Xc32     c32p c32n o32_0   vdd32 0 cml2cmos
Xc32_180 c32n c32p o32_180 vrest 0 cml2cmos
Xc32_90  c32q c32r o32_90  vrest 0 cml2cmos
Xc32_270 c32r c32q o32_270 vrest 0 cml2cmos
Xs32 o32_0 o32_90 o32_180 o32_270 swap k32_0 k32_90 k32_180 k32_270 vrest 0 out_swap
Xl32_0   k32_0   vrest 0 lane_load
Xl32_90  k32_90  vrest 0 lane_load
Xl32_180 k32_180 vrest 0 lane_load
Xl32_270 k32_270 vrest 0 lane_load

Xc48     c48p c48n o48_0   vdd48 0 cml2cmos
Xc48_180 c48n c48p o48_180 vrest 0 cml2cmos
Xc48_90  c48q c48r o48_90  vrest 0 cml2cmos
Xc48_270 c48r c48q o48_270 vrest 0 cml2cmos
Xs48 o48_0 o48_90 o48_180 o48_270 swap k48_0 k48_90 k48_180 k48_270 vrest 0 out_swap
Xl48_0   k48_0   vrest 0 lane_load
Xl48_90  k48_90  vrest 0 lane_load
Xl48_180 k48_180 vrest 0 lane_load
Xl48_270 k48_270 vrest 0 lane_load

* wires between blocks
Cw_o32_0   o32_0   0 {0.5f*wire*cfac}
Cw_o32_90  o32_90  0 {0.5f*wire*cfac}
Cw_o32_180 o32_180 0 {0.5f*wire*cfac}
Cw_o32_270 o32_270 0 {0.5f*wire*cfac}
Cw_k32_0   k32_0   0 {0.5f*wire*cfac}
Cw_k32_90  k32_90  0 {0.5f*wire*cfac}
Cw_k32_180 k32_180 0 {0.5f*wire*cfac}
Cw_k32_270 k32_270 0 {0.5f*wire*cfac}
Cw_o48_0   o48_0   0 {0.5f*wire*cfac}
Cw_o48_90  o48_90  0 {0.5f*wire*cfac}
Cw_o48_180 o48_180 0 {0.5f*wire*cfac}
Cw_o48_270 o48_270 0 {0.5f*wire*cfac}
Cw_k48_0   k48_0   0 {0.5f*wire*cfac}
Cw_k48_90  k48_90  0 {0.5f*wire*cfac}
Cw_k48_180 k48_180 0 {0.5f*wire*cfac}
Cw_k48_270 k48_270 0 {0.5f*wire*cfac}

.options method=trap

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
* Duty is that of the lane outputs ck0 (k..._0) and ck180 (k..._180), and
* power that of one converter, over whole cycles after 1.5 ns of settling.
.control
tran 0.5p 4.2n 0 0.5p

let half = v(vsrc)[0]/2
let supply = v(vsrc)[0]

meas tran r32a when v(k32_0)=$&half   rise=6
meas tran r32b when v(k32_0)=$&half   rise=12
meas tran f32a when v(k32_0)=$&half   fall=1 from=$&r32a
meas tran g32a when v(k32_180)=$&half rise=1 from=$&r32a
meas tran h32a when v(k32_180)=$&half fall=1 from=$&r32a
meas tran i32  avg i(Vd32) from=$&r32a to=$&r32b

meas tran r48a when v(k48_0)=$&half   rise=8
meas tran r48b when v(k48_0)=$&half   rise=17
meas tran f48a when v(k48_0)=$&half   fall=1 from=$&r48a
meas tran g48a when v(k48_180)=$&half rise=1 from=$&r48a
meas tran h48a when v(k48_180)=$&half fall=1 from=$&r48a
meas tran i48  avg i(Vd48) from=$&r48a to=$&r48b
meas tran vtop_run avg v(vtop) from=$&r48a to=$&r48b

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

echo "vtop_v = $&vtop_run"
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
