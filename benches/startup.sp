Lonket start-up from a supply ramp
.include ../netlist/lonket_channel.spice

* detector capacitance, wafer-test compensation and feedback rate
.param cdet=10p wafer=0 rate=0

* vref arrives vref_delay after the supply, and vref_dip=1 drops it to zero at 150 us for 20 us
.param vref_delay=0 vref_dip=0
.csparam read_time={120u+vref_delay+vref_dip*160u}
.csparam stop_time={121u+vref_delay+vref_dip*160u}

* supply ramp from zero and references
Vsupply vdd_source 0 pwl(0 0 10u {vdd})
Rsupply vdd_source vdd 0.5
Cdecouple vdd 0 2n
Vref vref_source 0 pwl(0 0 {vref_delay+1n} 0 {vref_delay+10u} {vref}
+ {150u+vref_delay} {vref} {151u+vref_delay} {vref*(1-vref_dip)}
+ {170u+vref_delay} {vref*(1-vref_dip)} {180u+vref_delay} {vref})
Rref vref_source vref 10
Iref 0 iref 5u
Rirefout iref 0 20meg
Cirefout iref 0 2p

* rst_n low 20 us, rst high 40 clock cycles after it, as the sequencer drives them
Vrstn rstn_source 0 pwl(0 0 20u 0 20.005u {vdd})
Rrstn rstn_source rst_n 1k
Vrst rst_source 0 pwl(0 0 10u {vdd} 40u {vdd} 40.005u 0)
Rrst rst_source rst 1k
Vinj inj_source 0 pwl(0 0 10u {vdd})
Rinj inj_source inj 1k
Vcode code_source 0 0
Rb0 code_source b0 1k
Rb1 code_source b1 1k
Rb2 code_source b2 1k
Rb3 code_source b3 1k
Rb4 code_source b4 1k
Rb5 code_source b5 1k
Rb6 code_source b6 1k

* detector and shaper input
Cdetector in 0 {cdet}
Cshaper out 0 1p

* wafer-test compensation, clear unless the run sets it
Vwafer wafer_source 0 pwl(0 0 10u {wafer*vdd})
Rwafer wafer_source wafer 1k

* feedback rate, rate = 0 unless the run sets it
Vrate0 rate0_source 0 pwl(0 0 10u {vdd*(rate-2*floor(rate/2))})
Rrate0 rate0_source rate0 1k
Vrate1 rate1_source 0 pwl(0 0 10u {vdd*floor(rate/2)})
Rrate1 rate1_source rate1 1k

* overload flag into the sequencer's input
Covl ovl 0 5f
Xchannel vdd 0 iref vref rst_n in out rst wafer rate0 rate1 ovl inj b0 b1 b2 b3 b4 b5 b6 lonket_channel

.control
set num_threads=1
save out xchannel.xcsa.vrest xchannel.vraw xchannel.startup vdd_source vref_source
tran 10n $&stop_time

* supply and reference at the read
meas tran supply_v find v(vdd_source) at=$&read_time
meas tran reference_v find v(vref_source) at=$&read_time
set supply = $&supply_v
set reference = $&reference_v

* last release of startup, and vrest there
let half_supply = supply_v / 2
meas tran release_s when v(xchannel.startup)=$&half_supply fall=last
let release_us = release_s * 1e6
meas tran release_vraw_v find v(xchannel.vraw) at=$&release_s
meas tran release_vrest_v find v(xchannel.xcsa.vrest) at=$&release_s
echo "release_us = $&release_us"
echo "release_vraw_v = $&release_vraw_v"
echo "release_vrest_v = $&release_vrest_v"

* out 100 us after vref is up
meas tran settled_out_v find v(out) at=$&read_time
meas tran settled_startup_v find v(xchannel.startup) at=$&read_time
echo "settled_out_v = $&settled_out_v"
set settled = $&settled_out_v
set settled_startup = $&settled_startup_v
set half = $&half_supply

* readout operating point with rst_n high and rst low, where vrest ends up
alter @Vsupply[pwl] = [ 0 $supply 1 $supply ]
alter @Vref[pwl] = [ 0 $reference 1 $reference ]
alter @Vrstn[pwl] = [ 0 $supply 1 $supply ]
alter @Vrst[pwl] = [ 0 0 1 0 ]
alter @Vinj[pwl] = [ 0 $supply 1 $supply ]
op
let dc_out_v = v(out)
let dc_vrest_v = v(xchannel.xcsa.vrest)
let dc_startup_v = v(xchannel.startup)

let rest_v = $settled
if abs(dc_out_v - 0.3) > abs(rest_v - 0.3)
  let rest_v = dc_out_v
end

* a channel still held in start-up has no rest level
if $settled_startup > $half
  echo "startup is still high at the read"
  let rest_v = 0
end
if dc_startup_v > $half
  echo "startup stays high at the readout operating point"
  let rest_v = 0
end
echo "dc_out_v = $&dc_out_v"
echo "dc_vrest_v = $&dc_vrest_v"
echo "dc_startup_v = $&dc_startup_v"
echo "rest_v = $&rest_v"
.endc
.end
