Lonket rest level over a full-code DAC step
.include ../netlist/lonket_channel.spice

* reference source impedance
.param rref=10

* supply and references
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Cdecouple vdd 0 2n
Vref vref_source 0 {vref}
Rref vref_source vref {rref}
Iref 0 iref 5u
Rirefout iref 0 20meg
Cirefout iref 0 2p

* readout, with the code stepping from 0 to 127 at 5 us through logic buffers
Vrstn rstn_source 0 {vdd}
Rrstn rstn_source rst_n 1k
Vrst rst_source 0 0
Rrst rst_source rst 1k
Vinj inj_source 0 {vdd}
Rinj inj_source inj 1k
Vcode code_source 0 pwl(0 0 5u 0 5.005u {vdd})
Rb0 code_source b0 1k
Rb1 code_source b1 1k
Rb2 code_source b2 1k
Rb3 code_source b3 1k
Rb4 code_source b4 1k
Rb5 code_source b5 1k
Rb6 code_source b6 1k
Vwafer wafer 0 0

* detector and shaper input
Cdetector in 0 10p
Cshaper out 0 1p

* feedback rate 0, the specification's mode
Vrate0 rate0_source 0 0
Rrate0 rate0_source rate0 1k
Vrate1 rate1_source 0 0
Rrate1 rate1_source rate1 1k

* overload flag into the sequencer's input
Covl ovl 0 5f
Xchannel vdd 0 iref vref rst_n in out rst wafer rate0 rate1 ovl inj b0 b1 b2 b3 b4 b5 b6 lonket_channel

.control
set num_threads=1
save out vref xchannel.vraw xchannel.xcsa.vrest
tran 50n 105u

* levels before the step, just after it and 100 us later
meas tran vref_before find v(vref) at=4.9u
meas tran vref_after find v(vref) at=6u
meas tran vraw_before find v(xchannel.vraw) at=4.9u
meas tran vraw_after find v(xchannel.vraw) at=6u
meas tran vrest_before find v(xchannel.xcsa.vrest) at=4.9u
meas tran vrest_late find v(xchannel.xcsa.vrest) at=105u
meas tran out_before find v(out) at=4.9u
meas tran out_late find v(out) at=105u
let vref_step_mv = (vref_after - vref_before) * 1e3
let vraw_step_mv = (vraw_after - vraw_before) * 1e3
let vrest_step_mv = (vrest_late - vrest_before) * 1e3
let rest_step_mv = (out_late - out_before) * 1e3
echo "vref_step_mv = $&vref_step_mv"
echo "vraw_step_mv = $&vraw_step_mv"
echo "vrest_step_mv = $&vrest_step_mv"
echo "rest_step_mv = $&rest_step_mv"
.endc
.end
