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

Xchannel vdd 0 iref vref rst_n in out rst wafer rate0 rate1 inj b0 b1 b2 b3 b4 b5 b6 lonket_channel

* shaper input
Cshaper out 0 1p

.control
set num_threads=1
save out
alter @ifull[pulse] = [ 0 318u 0.5u 1n 1n 4n 1 ]
alter @ismall[pulse] = [ 0 20u 1 1n 1n 4n 1 ]
tran 0.1n 0.9u 0 1n
meas tran full_base find v(out) at=0.45u
meas tran full_settled find v(out) at=0.8u
let gain = (full_settled - full_base) / 1.59 * 1e3
echo "gain_mv_per_pc = $&gain"
.endc
.end
