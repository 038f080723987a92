Lonket rate change while biased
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

* rate 0 to 3 at 10 us and back to 0 at 1 ms, both bits on one edge
Vrate0 rate0_source 0 pwl(0 0 10u 0 10.001u {vdd} 1m {vdd} 1.000001m 0)
Rrate0 rate0_source rate0 1k
Vrate1 rate1_source 0 pwl(0 0 10u 0 10.001u {vdd} 1m {vdd} 1.000001m 0)
Rrate1 rate1_source rate1 1k

* detector, and a 0.1 pC pulse at the end that gives the charge scale
Cdetector in 0 {cdet}
Ismall in 0 pulse(0 20u 1.95m 1n 1n 4n 1)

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
save out xchannel.xcsa.gfb7
tran 1n 1.96m 0 50n

* charge scale
meas tran scale_base find v(out) at=1.9499m
meas tran scale_top find v(out) at=1.9505m
let volts_per_coulomb = (scale_top - scale_base) / 0.1e-12

* Switching in: the kick is the step of out 1 us after the edge. The new
* copies' gates then fall from vdd at their sinks' current, and out settles
* once they conduct.
meas tran on_before find v(out) at=9.9u
meas tran on_after find v(out) at=11u
meas tran on_final find v(out) at=990u
meas tran gate_final find v(xchannel.xcsa.gfb7) at=990u
let gate_level = gate_final + 0.01
meas tran gate_on_t when v(xchannel.xcsa.gfb7)=$&gate_level fall=last from=10u to=990u
let on_band = on_final - 1e-3
if on_after > on_final
  let on_band = on_final + 1e-3
end
meas tran on_settled_t when v(out)=$&on_band cross=last from=10u to=990u
let kick_on_fc = (on_after - on_before) / volts_per_coulomb * 1e15
let gate_on_us = (gate_on_t - 10e-6) * 1e6
let settle_on_us = (on_settled_t - 10e-6) * 1e6
let rest_move_mv = (on_final - on_before) * 1e3

* switching out, where the pull-ups take the gates to vdd in microseconds
meas tran off_before find v(out) at=999.9u
meas tran off_after find v(out) at=1005u
meas tran off_final find v(out) at=1.94m
let off_band = off_final - 1e-3
if off_after > off_final
  let off_band = off_final + 1e-3
end
meas tran off_settled_t when v(out)=$&off_band cross=last from=1m to=1.94m
let kick_off_fc = (off_after - off_before) / volts_per_coulomb * 1e15
let settle_off_us = (off_settled_t - 1e-3) * 1e6

echo "kick_on_fc = $&kick_on_fc"
echo "gate_on_us = $&gate_on_us"
echo "settle_on_us = $&settle_on_us"
echo "rest_move_mv = $&rest_move_mv"
echo "kick_off_fc = $&kick_off_fc"
echo "settle_off_us = $&settle_off_us"
set wr_vecnames
set wr_singlescale
wrdata rate_change.txt v(out) v(xchannel.xcsa.gfb7)
.endc
.end
