* ----------------------------------------------------------------------------
* lane_load.sp   Clock pins of two lane samplers
* ----------------------------------------------------------------------------

.subckt lane_load clk vdd vss

* ----------------------------------------------------------------------------
* Sampler A
* ----------------------------------------------------------------------------
Natail vss clk vss vss nmos_slvt nfin=8 nf=1 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7 $ 8 fins: sampler tail
Napre1 vdd clk vdd vdd pmos_slvt nfin=2 nf=1 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: sampler precharge
Napre2 vdd clk vdd vdd pmos_slvt nfin=2 nf=1 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: sampler precharge
Napre3 vdd clk vdd vdd pmos_slvt nfin=2 nf=1 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: sampler precharge
Napre4 vdd clk vdd vdd pmos_slvt nfin=2 nf=1 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: sampler precharge

* ----------------------------------------------------------------------------
* Sampler B
* ----------------------------------------------------------------------------
Nbtail vss clk vss vss nmos_slvt nfin=8 nf=1 l=20n asej=5.84e-15 adej=5.84e-15 psej=4.32e-7 pdej=4.32e-7 $ 8 fins: sampler tail
Nbpre1 vdd clk vdd vdd pmos_slvt nfin=2 nf=1 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: sampler precharge
Nbpre2 vdd clk vdd vdd pmos_slvt nfin=2 nf=1 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: sampler precharge
Nbpre3 vdd clk vdd vdd pmos_slvt nfin=2 nf=1 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: sampler precharge
Nbpre4 vdd clk vdd vdd pmos_slvt nfin=2 nf=1 l=20n asej=1.46e-15 adej=1.46e-15 psej=1.08e-7 pdej=1.08e-7 $ 2 fins: sampler precharge

* ----------------------------------------------------------------------------
* Lane wiring
* ----------------------------------------------------------------------------
Cwire clk vss {2f*cfac}

.ends lane_load
