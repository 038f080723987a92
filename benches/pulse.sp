Lonket detector pulse response
.include ../netlist/lonket_channel.spice

* detector capacitance, wafer-test compensation and feedback rate
.param cdet=10p wafer=0 rate=0

* supply and references
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Cdecouple vdd 0 2n
Vref vref_source 0 {vref}
Rref vref_source vref 10
Iref 0 iref 5u
Rirefout iref 0 20meg
Cirefout iref 0 2p

* control lines from logic buffers, readout with the bottom plate on vss
Vrstn rstn_source 0 {vdd}
Rrstn rstn_source rst_n 1k
Vrst rst_source 0 pwl(0 0 30u 0 30.005u {vdd} 31u {vdd} 31.005u 0)
Rrst rst_source rst 1k
Vinj inj_source 0 {vdd}
Rinj inj_source inj 1k
Vcode code_source 0 0
Rb0 code_source b0 1k
Rb1 code_source b1 1k
Rb2 code_source b2 1k
Rb3 code_source b3 1k
Rb4 code_source b4 1k
Rb5 code_source b5 1k
Rb6 code_source b6 1k

* detector, 0.1 pC at 3 us and 1.59 pC at 40 us
Cdetector in 0 {cdet}
Ismall in 0 pulse(0 20u 3u 1n 1n 4n 1)
Ifull in 0 pulse(0 318u 40u 1n 1n 4n 1)

* wafer-test compensation, clear unless the run sets it
Vwafer wafer_source 0 {wafer*vdd}
Rwafer wafer_source wafer 1k

* feedback rate, rate = 0 unless the run sets it
Vrate0 rate0_source 0 {vdd*(rate-2*floor(rate/2))}
Rrate0 rate0_source rate0 1k
Vrate1 rate1_source 0 {vdd*floor(rate/2)}
Rrate1 rate1_source rate1 1k

* overload flag into the sequencer's input
Covl ovl 0 5f
Xchannel vdd 0 iref vref rst_n in out rst wafer rate0 rate1 ovl inj b0 b1 b2 b3 b4 b5 b6 lonket_channel

* CR-RC shaper, 1 us, behind its 1 pF input
Cshaper out 0 1p
Eshaper_in sh_a 0 out 0 1
Cshaper_cr sh_a sh_b 1p
Rshaper_cr sh_b 0 1meg
Eshaper_buf sh_c 0 sh_b 0 1
Rshaper_rc sh_c shaped 1meg
Cshaper_rc shaped 0 1p

.control
set num_threads=1
save out in shaped vdd_source i(Vsupply)
* Hold the step to 5 ns. ngspice's default of 1 ns took 4.5 times as long and
* read the full-scale gain 0.1 % further from a 0.5 ns run than 5 ns does.
tran 1n 61u 0 5n

* idle supply current before the first pulse
meas tran idle_a avg i(Vsupply) from=1u to=2.9u
meas tran supply_v avg v(vdd_source) from=1u to=2.9u
let power_mw = -idle_a * supply_v * 1e3

* small pulse
meas tran small_base find v(out) at=2.95u
meas tran small_settled find v(out) at=3.5u
meas tran small_early find v(out) at=4u
meas tran small_late find v(out) at=24u
meas tran small_peak max v(out) from=3u to=3.5u
let small_gain = (small_settled - small_base) / 0.1 * 1e3
let small_overshoot_pct = (small_peak - small_settled) / (small_settled - small_base) * 100
let small_decay_us = 20 / ln((small_early - small_base) / (small_late - small_base))

* full-scale pulse
meas tran full_base find v(out) at=39.95u
meas tran full_settled find v(out) at=40.3u
meas tran full_peak max v(out) from=40u to=40.3u
meas tran full_early find v(out) at=41u
meas tran full_late find v(out) at=61u
let full_step = full_settled - full_base
let gain_mv_per_pc = full_step / 1.59 * 1e3
let full_step_mv = full_step * 1e3
let overshoot_pct = (full_peak - full_settled) / full_step * 100
let full_decay_us = 20 / ln((full_early - full_base) / (full_late - full_base))
let level_10 = full_base + 0.1 * full_step
let level_90 = full_base + 0.9 * full_step
meas tran t10 when v(out)=$&level_10 rise=1 from=40u
meas tran t90 when v(out)=$&level_90 rise=1 from=40u
let rise_ns = (t90 - t10) * 1e9
meas tran shaped_peak max v(shaped) from=40u to=45u
let shaped_peak_mv = shaped_peak * 1e3

* input dip before the loop takes the full-scale charge
meas tran in_base find v(in) at=39.95u
meas tran in_low min v(in) from=40u to=40.3u
let in_dip_mv = (in_base - in_low) * 1e3

let decay_us = small_decay_us
if full_decay_us < small_decay_us
  let decay_us = full_decay_us
end

echo "gain_mv_per_pc = $&gain_mv_per_pc"
echo "full_step_mv = $&full_step_mv"
echo "small_gain_mv_per_pc = $&small_gain"
echo "rise_ns = $&rise_ns"
echo "overshoot_pct = $&overshoot_pct"
echo "small_overshoot_pct = $&small_overshoot_pct"
echo "power_mw = $&power_mw"
echo "small_decay_us = $&small_decay_us"
echo "full_decay_us = $&full_decay_us"
echo "decay_us = $&decay_us"
echo "rest_out_v = $&small_base"
echo "shaped_peak_mv = $&shaped_peak_mv"
echo "in_dip_mv = $&in_dip_mv"

* write both outputs for the datasheet's pulse plot
let csa = v(out)
let shaper = v(shaped)
set numdgt=9
set wr_vecnames
set wr_singlescale
wrdata pulse.txt csa shaper
.endc
.end
