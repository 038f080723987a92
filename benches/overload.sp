Lonket overload recovery in readout
.include ../netlist/lonket_channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* detector capacitance
.param cdet=10p

* supply, ramped from zero
Vsupply supply 0 PWL(0 0 2u {vdd})
Rsupply supply vdd 2
Cdecouple vdd 0 10n

* reference buffer and reference current
Vref vref_source 0 PWL(0 0 2u {vref})
Rref vref_source vref 10
Cref vref 0 1n
Iref vdd iref PWL(0 0 2u 5u)
Riref vdd iref 20Meg
Ciref iref 0 1p

* Tester clock, 2 MHz, through half supply at 250 ns and every 500 ns after,
* straight into the bridge, which alone reads it. Its 20 ns ramps leave the
* time step at most 2 ns where the bridge reads the crossing, and let it grow
* again within a few steps (the sequence bench's note on the clock).
Vclk clk 0 PULSE(0 {vdd} 240n 20n 20n 230n 500n)

* tester lines, readout throughout
Vrst_n rst_n_source 0 PWL(0 0 20u 0 20.01u {vdd})
Rrst_n rst_n_source rst_n 1k
Crst_n rst_n 0 0.5p
Vtest test_source 0 0
Rtest test_source test 1k
Ctest test 0 0.5p

* Sequencer in Icarus. Both bridge thresholds sit at half supply, because an
* unknown state between two thresholds reads as an extra clock edge in Verilog.
* Icarus hands over the code vector most significant bit first.
Ain [clk rst_n test ovl_buf] [clk_d rst_n_d test_d ovl_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
Aseq [clk_d rst_n_d test_d ovl_d] [code6_d code5_d code4_d code3_d code2_d code1_d code0_d rst_d inj_d busy_d ovf_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["overload.vvp"] delay=150p
Aout [code0_d code1_d code2_d code3_d code4_d code5_d code6_d rst_d inj_d ovf_d] [d0 d1 d2 d3 d4 d5 d6 rst_l inj_l ovf_l] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p

* kit buffers, one of them taking the overload flag to the sequencer
Xbuf0 b0 d0 vdd 0 sg13g2_buf_1
Xbuf1 b1 d1 vdd 0 sg13g2_buf_1
Xbuf2 b2 d2 vdd 0 sg13g2_buf_1
Xbuf3 b3 d3 vdd 0 sg13g2_buf_1
Xbuf4 b4 d4 vdd 0 sg13g2_buf_1
Xbuf5 b5 d5 vdd 0 sg13g2_buf_1
Xbuf6 b6 d6 vdd 0 sg13g2_buf_1
Xbufrst rst rst_l vdd 0 sg13g2_buf_1
Xbufinj inj inj_l vdd 0 sg13g2_buf_1
Xbufovl ovl_buf ovl vdd 0 sg13g2_buf_1
Xbufovf ovf ovf_l vdd 0 sg13g2_buf_1
Covf ovf 0 10f

* feedback rate 0, the specification's mode
Vrate0 rate0_source 0 0
Rrate0 rate0_source rate0 1k
Vrate1 rate1_source 0 0
Rrate1 rate1_source rate1 1k

* Channel in readout with the wafer-test compensation clear from the start, so
* XCwaf's bottom plate sits where its switch's leakage leaves it.
Vwafer wafer_source 0 0
Rwafer wafer_source wafer 1k
Xchannel vdd 0 iref vref rst_n in out rst wafer rate0 rate1 ovl inj b0 b1 b2 b3 b4 b5 b6 lonket_channel
Cdetector in 0 {cdet}

* detector: 1.59 pC at 45 us, 15.9 pC at 60 us, 1.59 pC at 110 us
Inormal in 0 pulse(0 318u 45u 1n 1n 4n 1)
Iover in 0 pulse(0 3.18m 60u 1n 1n 4n 1)
Iafter in 0 pulse(0 318u 110u 1n 1n 4n 1)

* shaper input, then a buffered 1 us CR and RC
Cshaper out 0 1p
Eshaper_in shaper_a 0 out 0 1
Cdiff shaper_a shaper_b 1p
Rdiff shaper_b 0 1Meg
Eshaper_mid shaper_c 0 shaper_b 0 1
Rint shaper_c shaped 1Meg
Cint shaped 0 1p

.control
set num_threads=1

* Build the logic image in the run folder. A missing image only warns in
* d_cosim, and the post script then finds no reset.
shell iverilog -g2012 -s sequence_top -o overload.vvp $ROOT/benches/sequence_top.sv $ROOT/rtl/lonket_sequencer.sv

save v(shaped) v(out) v(in) v(ovl) v(rst) v(inj) v(ovf) v(vdd)
tran 10n 114u 0 20n

* write the waveforms for the post script
let shaper = v(shaped)
let csa = v(out)
let input = v(in)
let overload = v(ovl)
let reset = v(rst)
let inject = v(inj)
let flag = v(ovf)
let supply = v(vdd)
set numdgt=12
set wr_vecnames
set wr_singlescale
wrdata overload.txt shaper csa input overload reset inject flag supply
.endc
.end
