Lonket sequencer logic bench around the channel model
.include header.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tester.spice

* supply, ramped from zero
Vsupply supply 0 PWL(0 0 2u {vdd})
Rsupply supply vdd 2
Cdecouple vdd 0 10n
Vref vref_source 0 PWL(0 0 2u {vref})
Rref vref_source vref 10

* tester clock, 2 MHz
Vclk clk_source 0 PULSE(0 {vdd} 250n 3n 3n 247n 500n)
Rclk clk_source clk 50
Cclk clk 0 0.5p

* tester lines, their sources in tester.spice
Rrst_n rst_n_source rst_n 1k
Crst_n rst_n 0 0.5p
Rtest test_source test 1k
Ctest test 0 0.5p
Rsetting setting_source setting 1k
Csetting setting 0 0.5p

* Sequencer in Icarus. Both bridge thresholds sit at half supply, because an
* unknown state between two thresholds reads as an extra clock edge in Verilog.
* Icarus hands over the code vector most significant bit first.
Ain [clk rst_n test setting ovl_buf] [clk_d rst_n_d test_d setting_d ovl_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
Aseq [clk_d rst_n_d test_d setting_d ovl_d] [code6_d code5_d code4_d code3_d code2_d code1_d code0_d rst_d inj_d busy_d ovf_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=150p
Aout [code0_d code1_d code2_d code3_d code4_d code5_d code6_d rst_d inj_d busy_d ovf_d] [d0 d1 d2 d3 d4 d5 d6 rst_l inj_l busy_l ovf_l] logic_out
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
Xbufbusy busy busy_l vdd 0 sg13g2_buf_1
Xbufovf ovf ovf_l vdd 0 sg13g2_buf_1
Xbufovl ovl_buf ovl vdd 0 sg13g2_buf_1
Cbusy busy 0 10f
Covf ovf 0 10f

* channel model with its detector
N1 vdd 0 vref b0 b1 b2 b3 b4 b5 b6 inj rst 0 0 in out vdac ovl chan
* The checks predict each shaper peak from this card, so every parameter
* that they use is set here, at the model's defaults.
.model chan lonket_channel charge_gain=1.246e11 c_inj=2e-12 q_switch=0 rise_time=40e-9
+ decay_rate=260 decay_voltage=0.026 v_rest=0.3 reset_offset=0.75e-3 reset_time=50e-9
+ dac_offset=0 weight0=0.0078125 weight1=0.015625 weight2=0.03125 weight3=0.0625
+ weight4=0.125 weight5=0.25 weight6=0.5 enc=0 v_overload=0.65 overload_width=0.002
+ out_headroom=0.05 top_width=0.01
Cdetector in 0 10p

* overloads from the tester, 1 V of detector_source for 1 mA out of the input
Gdetector in 0 detector_source 0 1m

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
save v(vdd) v(clk) v(rst_n) v(test) v(setting) v(detector_source) v(rst) v(inj) v(busy) v(ovl_buf) v(ovf) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(out) v(shaper_b) v(shaped)
* Limit the step to 20 ns. At 50 ns gear reads the shaper peak 0.12 % high,
* half the peak tolerance at full scale.
tran 10n $&stop_time 0 20n

* write the waveforms for the checks
let supply = v(vdd)
let clock = v(clk)
let reset_n = v(rst_n)
let test = v(test)
let setting = v(setting)
let detector = v(detector_source)
let reset = v(rst)
let inject = v(inj)
let busy = v(busy)
let overload = v(ovl_buf)
let overload_flag = v(ovf)
let bit0 = v(b0)
let bit1 = v(b1)
let bit2 = v(b2)
let bit3 = v(b3)
let bit4 = v(b4)
let bit5 = v(b5)
let bit6 = v(b6)
let csa = v(out)
let shaper_cr = v(shaper_b)
let shaper = v(shaped)
* Print twelve digits, because steps under 1 ns repeat a six-digit time.
set numdgt=12
set wr_vecnames
set wr_singlescale
wrdata logic.txt supply clock reset_n test setting detector reset inject busy overload overload_flag bit0 bit1 bit2 bit3 bit4 bit5 bit6 csa shaper_cr shaper
echo logic deck done
.endc
.end
