Lonket equivalent noise charge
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

* detector, a unit test current for the transfer
Cdetector in 0 {cdet}
Inoise 0 in dc 0 ac 1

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

* shaper input load
Cshaper out 0 1p

.control
set num_threads=1
noise v(out) Inoise dec 20 10 1g 1

* write every device's spectrum for the group shares
setplot noise1
set filetype=ascii
write noise_spectra.raw all
.endc
.end
