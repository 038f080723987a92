Lonket overload comparator thresholds
.include ../netlist/lonket_channel.spice

* detector capacitance
.param cdet=10p

* supply and references
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Cdecouple vdd 0 2n
Vref vref_source 0 {vref}
Rref vref_source vref 10
Iref 0 iref 5u
Rirefout iref 0 20meg
Cirefout iref 0 2p

* control lines from logic buffers, readout with a reset from 20 us to 21 us
Vrstn rstn_source 0 {vdd}
Rrstn rstn_source rst_n 1k
Vrst rst_source 0 pwl(0 0 20u 0 20.005u {vdd} 21u {vdd} 21.005u 0)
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

* Detector: 1.59 pC at 3 us, then 0.1 uA out of the input from 25 us to 70 us
* and into it from 70 us to 115 us, which ramps out up through the threshold
* at 12.5 mV/us and back.
Cdetector in 0 {cdet}
Ifull in 0 pulse(0 318u 3u 1n 1n 4n 1)
Iramp in 0 pwl(0 0 25u 0 25.1u 0.1u 70u 0.1u 70.1u -0.1u 115u -0.1u 115.1u 0)

* wafer-test compensation clear
Vwafer wafer_source 0 0
Rwafer wafer_source wafer 1k

* feedback rate 0, the specification's mode
Vrate0 rate0_source 0 0
Rrate0 rate0_source rate0 1k
Vrate1 rate1_source 0 0
Rrate1 rate1_source rate1 1k

* overload flag into a kit buffer's input
Covl ovl 0 5f
Xchannel vdd 0 iref vref rst_n in out rst wafer rate0 rate1 ovl inj b0 b1 b2 b3 b4 b5 b6 lonket_channel
Cshaper out 0 1p

.control
set num_threads=1
save out ovl xchannel.vovl vdd_source
tran 5n 118u 0 20n

meas tran supply_v avg v(vdd_source) from=1u to=2.9u
meas tran vovl_v avg v(xchannel.vovl) from=1u to=2.9u
let half = supply_v / 2

* full-scale event
meas tran rest_v find v(out) at=2.9u
meas tran full_scale_out_v max v(out) from=3u to=10u
meas tran full_scale_ovl_v max v(ovl) from=3u to=19u

* trip points on the ramp
meas tran trip_rise_v find v(out) when v(ovl)=$&half rise=1 from=25u
meas tran trip_fall_v find v(out) when v(ovl)=$&half fall=1 from=25u
meas tran ramp_top_v max v(out) from=25u to=118u
let hysteresis_mv = (trip_rise_v - trip_fall_v) * 1e3
let margin_mv = (trip_rise_v - full_scale_out_v) * 1e3

echo "supply_v = $&supply_v"
echo "vovl_v = $&vovl_v"
echo "rest_v = $&rest_v"
echo "full_scale_out_v = $&full_scale_out_v"
echo "full_scale_ovl_v = $&full_scale_ovl_v"
echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "margin_mv = $&margin_mv"
echo "ramp_top_v = $&ramp_top_v"
.endc
.end
