Lonket feedback rate settings
.include ../netlist/lonket_channel.spice

* detector capacitance and wafer-test compensation
.param cdet=10p wafer=0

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
Vrst rst_source 0 0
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

* feedback rate, set for each run below
Vrate0 rate0_source 0 0
Rrate0 rate0_source rate0 1k
Vrate1 rate1_source 0 0
Rrate1 rate1_source rate1 1k

* detector: 0.1 pC and 1.59 pC pulses, and a DC anode current for the sweeps
Cdetector in 0 {cdet}
Ismall in 0 pulse(0 20u 3u 1n 1n 4n 1)
Ifull in 0 pulse(0 318u 40u 1n 1n 4n 1)
Ianode in 0 dc 0

* wafer-test compensation, clear unless the run sets it
Vwafer wafer_source 0 {wafer*vdd}
Rwafer wafer_source wafer 1k

* overload flag into the sequencer's input
Covl ovl 0 5f
Xchannel vdd 0 iref vref rst_n in out rst wafer rate0 rate1 ovl inj b0 b1 b2 b3 b4 b5 b6 lonket_channel

* shaper input
Cshaper out 0 1p

.control
set num_threads=1
save out in vdd_source @n.xchannel.xcsa.xmfb0.nsg13_lv_pmos[ids] @n.xchannel.xcsa.xmfb1.nsg13_lv_pmos[ids] @n.xchannel.xcsa.xmfb2.nsg13_lv_pmos[ids] @n.xchannel.xcsa.xmfb3.nsg13_lv_pmos[ids] @n.xchannel.xcsa.xmfb4.nsg13_lv_pmos[ids] @n.xchannel.xcsa.xmfb5.nsg13_lv_pmos[ids] @n.xchannel.xcsa.xmfb6.nsg13_lv_pmos[ids] @n.xchannel.xcsa.xmfb7.nsg13_lv_pmos[ids]

* read the supply, since deck parameters do not reach the control block
op
let supply = v(vdd_source)
set supply = "$&supply"

foreach setting 0 1 2 3
  * switch the copies in
  let copies = 2 ^ $setting
  let level0 = $supply * ($setting % 2)
  let level1 = $supply * floor($setting / 2)
  set level0 = "$&level0"
  set level1 = "$&level1"
  alter @vrate0[dc] = $level0
  alter @vrate1[dc] = $level1

  * Each window is 20 us over the copies, read from 1 us after a pulse, or
  * 0.5 us from four copies up, where the decay is a few microseconds. Every
  * time goes into a variable, because each analysis starts a new plot.
  let window = 20e-6 / copies
  let after = 1e-6
  if copies > 2
    let after = 0.5e-6
  end
  let full_time = 3e-6 + 37e-6 / copies
  let stop = full_time + after + window + 0.1e-6
  let small_early_t = 3e-6 + after
  let small_late_t = small_early_t + window
  let full_base_t = full_time - 0.05e-6
  let full_early_t = full_time + after
  let full_late_t = full_early_t + window
  let window_us = window * 1e6
  let anode_stop = 10e-9 * copies
  let anode_step = anode_stop / 200
  set window_us = "$&window_us"
  set full_time = "$&full_time"
  set stop = "$&stop"
  set small_early_t = "$&small_early_t"
  set small_late_t = "$&small_late_t"
  set full_base_t = "$&full_base_t"
  set full_early_t = "$&full_early_t"
  set full_late_t = "$&full_late_t"
  set anode_stop = "$&anode_stop"
  set anode_step = "$&anode_step"

  * gain and rise from a full-scale pulse at 0.5 us, at a 1 ns step
  alter @ifull[pulse] = [ 0 318u 0.5u 1n 1n 4n 1 ]
  alter @ismall[pulse] = [ 0 20u 1 1n 1n 4n 1 ]
  tran 0.1n 0.9u 0 1n
  meas tran full_base find v(out) at=0.45u
  meas tran full_settled find v(out) at=0.8u
  let full_step = full_settled - full_base
  let gain_mv_per_pc = full_step / 1.59 * 1e3
  let level_10 = full_base + 0.1 * full_step
  let level_90 = full_base + 0.9 * full_step
  meas tran t10 when v(out)=$&level_10 rise=1 from=0.5u
  meas tran t90 when v(out)=$&level_90 rise=1 from=0.5u
  let rise_ns = (t90 - t10) * 1e9
  echo "gain_mv_per_pc_$setting = $&gain_mv_per_pc"
  echo "rise_ns_$setting = $&rise_ns"

  * The range of out is its rest plus the full-scale step at rate 0 at this corner.
  if $setting = 0
    let full_step_mv = full_step * 1e3
    echo "full_step_mv = $&full_step_mv"
    set range = "$&full_step"
  end

  * decay after a small and a full-scale pulse, at a coarser step
  alter @ismall[pulse] = [ 0 20u 3u 1n 1n 4n 1 ]
  alter @ifull[pulse] = [ 0 318u $full_time 1n 1n 4n 1 ]
  tran 1n $stop 0 20n
  meas tran small_base find v(out) at=2.95u
  meas tran small_early find v(out) at=$small_early_t
  meas tran small_late find v(out) at=$small_late_t
  meas tran full_base find v(out) at=$full_base_t
  meas tran full_early find v(out) at=$full_early_t
  meas tran full_late find v(out) at=$full_late_t
  let small_decay_us = $window_us / ln((small_early - small_base) / (small_late - small_base))
  let full_decay_us = $window_us / ln((full_early - full_base) / (full_late - full_base))
  let decay_us = small_decay_us
  if full_decay_us < small_decay_us
    let decay_us = full_decay_us
  end
  echo "small_decay_us_$setting = $&small_decay_us"
  echo "full_decay_us_$setting = $&full_decay_us"
  echo "decay_us_$setting = $&decay_us"

  * largest average anode current that keeps out in its range
  dc ianode 0 $anode_stop $anode_step
  let rest_v = v(out)[0]
  let top = rest_v + $range
  meas dc average_a when v(out)=$&top rise=1
  let feedback = @n.xchannel.xcsa.xmfb0.nsg13_lv_pmos[ids] + @n.xchannel.xcsa.xmfb1.nsg13_lv_pmos[ids]
  let feedback = feedback + @n.xchannel.xcsa.xmfb2.nsg13_lv_pmos[ids] + @n.xchannel.xcsa.xmfb3.nsg13_lv_pmos[ids]
  let feedback = feedback + @n.xchannel.xcsa.xmfb4.nsg13_lv_pmos[ids] + @n.xchannel.xcsa.xmfb5.nsg13_lv_pmos[ids]
  let feedback = feedback + @n.xchannel.xcsa.xmfb6.nsg13_lv_pmos[ids] + @n.xchannel.xcsa.xmfb7.nsg13_lv_pmos[ids]
  meas dc feedback_a find feedback when v(out)=$&top rise=1
  let average_na = average_a * 1e9
  let feedback_na = feedback_a * 1e9
  let pileup_hz = average_a / 1.59e-12
  echo "rest_v_$setting = $&rest_v"
  echo "average_na_$setting = $&average_na"
  echo "feedback_na_$setting = $&feedback_na"
  echo "pileup_hz_$setting = $&pileup_hz"
  if $setting = 0
    set feedback_low = "$&feedback_a"
    set average_low = "$&average_a"
  end
  if $setting = 3
    let feedback_ratio = feedback_a / $feedback_low
    let average_ratio = average_a / $average_low
    echo "feedback_ratio = $&feedback_ratio"
    echo "average_ratio = $&average_ratio"
  end
end
.endc
.end
