Lonket start-up of four channels on one bias generator
.include ../netlist/lonket_bias.spice
.include ../netlist/lonket_csa.spice
.include ../netlist/lonket_testcharge.spice

* supply ramp from zero and references
Vsupply vdd_source 0 pwl(0 0 10u {vdd})
Rsupply vdd_source vdd 0.5
Cdecouple vdd 0 2n
Vref vref_source 0 pwl(0 0 10u {vref})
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
Vwafer wafer 0 0
Vrate0 rate0_source 0 0
Rrate0 rate0_source rate0 1k
Vrate1 rate1_source 0 0
Rrate1 rate1_source rate1 1k

* shared bias generator and its lines across the tile
Xbias vdd 0 iref vref rst_n vraw startup vovl vbtail vbsink vbncas vbnref vbnano vbclamp lonket_bias
XCwbt vbtail 0 cparasitic c=160f
XCwbs vbsink 0 cparasitic c=160f
XCwbnc vbncas 0 cparasitic c=160f
XCwbr vbnref 0 cparasitic c=160f
XCwbn vbnano 0 cparasitic c=160f
XCwbc vbclamp 0 cparasitic c=160f
XCwraw vraw 0 cparasitic c=240f
XCwst startup 0 cparasitic c=160f
XCwovl vovl 0 cparasitic c=160f

* four channels, each with its 10 pF detector and shaper input
Xcsa0 vdd 0 in0 out0 rst wafer rate0 rate1 ovl0 vraw startup vovl vbtail vbsink vbncas vbnref vbnano vbclamp lonket_csa
Xtest0 vdd 0 vref b0 b1 b2 b3 b4 b5 b6 inj vdac0 in0 lonket_testcharge
Cdetector0 in0 0 10p
Cshaper0 out0 0 1p
Covl0 ovl0 0 5f
XCwq0 in0 0 cparasitic c=25f

Xcsa1 vdd 0 in1 out1 rst wafer rate0 rate1 ovl1 vraw startup vovl vbtail vbsink vbncas vbnref vbnano vbclamp lonket_csa
Xtest1 vdd 0 vref b0 b1 b2 b3 b4 b5 b6 inj vdac1 in1 lonket_testcharge
Cdetector1 in1 0 10p
Cshaper1 out1 0 1p
Covl1 ovl1 0 5f
XCwq1 in1 0 cparasitic c=25f

Xcsa2 vdd 0 in2 out2 rst wafer rate0 rate1 ovl2 vraw startup vovl vbtail vbsink vbncas vbnref vbnano vbclamp lonket_csa
Xtest2 vdd 0 vref b0 b1 b2 b3 b4 b5 b6 inj vdac2 in2 lonket_testcharge
Cdetector2 in2 0 10p
Cshaper2 out2 0 1p
Covl2 ovl2 0 5f
XCwq2 in2 0 cparasitic c=25f

Xcsa3 vdd 0 in3 out3 rst wafer rate0 rate1 ovl3 vraw startup vovl vbtail vbsink vbncas vbnref vbnano vbclamp lonket_csa
Xtest3 vdd 0 vref b0 b1 b2 b3 b4 b5 b6 inj vdac3 in3 lonket_testcharge
Cdetector3 in3 0 10p
Cshaper3 out3 0 1p
Covl3 ovl3 0 5f
XCwq3 in3 0 cparasitic c=25f

.control
set num_threads=1
save out0 out1 out2 out3 xcsa0.vrest xcsa1.vrest xcsa2.vrest xcsa3.vrest vraw startup vbtail vbsink vbncas vbnano vdd_source vref_source
tran 50n 120u

* supply and reference at the read
meas tran supply_v find v(vdd_source) at=120u
meas tran reference_v find v(vref_source) at=120u
set supply = $&supply_v
set reference = $&reference_v
let half_supply = supply_v / 2
set half = $&half_supply

* last release of startup, and how far each shared line still had to go
meas tran release_s when v(startup)=$&half_supply fall=last
let release_us = release_s * 1e6
echo "release_us = $&release_us"
meas tran release_vraw_v find v(vraw) at=$&release_s
echo "release_vraw_v = $&release_vraw_v"
meas tran release_vbtail find v(vbtail) at=$&release_s
meas tran read_vbtail find v(vbtail) at=120u
let vbtail_error_mv = (release_vbtail - read_vbtail) * 1e3
echo "vbtail_error_mv = $&vbtail_error_mv"
meas tran release_vbsink find v(vbsink) at=$&release_s
meas tran read_vbsink find v(vbsink) at=120u
let vbsink_error_mv = (release_vbsink - read_vbsink) * 1e3
echo "vbsink_error_mv = $&vbsink_error_mv"
meas tran release_vbncas find v(vbncas) at=$&release_s
meas tran read_vbncas find v(vbncas) at=120u
let vbncas_error_mv = (release_vbncas - read_vbncas) * 1e3
echo "vbncas_error_mv = $&vbncas_error_mv"
meas tran release_vbnano find v(vbnano) at=$&release_s
meas tran read_vbnano find v(vbnano) at=120u
let vbnano_error_mv = (release_vbnano - read_vbnano) * 1e3
echo "vbnano_error_mv = $&vbnano_error_mv"

* each channel's vrest at the release and out 100 us after the supply is up
meas tran release_vrest0_v find v(xcsa0.vrest) at=$&release_s
meas tran settled_out0_v find v(out0) at=120u
set settled0 = $&settled_out0_v
meas tran release_vrest1_v find v(xcsa1.vrest) at=$&release_s
meas tran settled_out1_v find v(out1) at=120u
set settled1 = $&settled_out1_v
meas tran release_vrest2_v find v(xcsa2.vrest) at=$&release_s
meas tran settled_out2_v find v(out2) at=120u
set settled2 = $&settled_out2_v
meas tran release_vrest3_v find v(xcsa3.vrest) at=$&release_s
meas tran settled_out3_v find v(out3) at=120u
set settled3 = $&settled_out3_v
meas tran settled_startup_v find v(startup) at=120u
set settled_startup = $&settled_startup_v

* readout operating point with rst_n high and rst low
alter @Vsupply[pwl] = [ 0 $supply 1 $supply ]
alter @Vref[pwl] = [ 0 $reference 1 $reference ]
alter @Vrstn[pwl] = [ 0 $supply 1 $supply ]
alter @Vrst[pwl] = [ 0 0 1 0 ]
alter @Vinj[pwl] = [ 0 $supply 1 $supply ]
op
let dc_startup_v = v(startup)
echo "dc_startup_v = $&dc_startup_v"

* take each channel's rest farther from 0.3 V, then the lowest and the highest
let rest_low_v = 1
let rest_high_v = 0
let rest = $settled0
let dc_out0_v = v(out0)
if abs(dc_out0_v - 0.3) > abs(rest - 0.3)
  let rest = dc_out0_v
end
let rest0_v = rest
echo "rest0_v = $&rest0_v"
if rest < rest_low_v
  let rest_low_v = rest
end
if rest > rest_high_v
  let rest_high_v = rest
end
let rest = $settled1
let dc_out1_v = v(out1)
if abs(dc_out1_v - 0.3) > abs(rest - 0.3)
  let rest = dc_out1_v
end
let rest1_v = rest
echo "rest1_v = $&rest1_v"
if rest < rest_low_v
  let rest_low_v = rest
end
if rest > rest_high_v
  let rest_high_v = rest
end
let rest = $settled2
let dc_out2_v = v(out2)
if abs(dc_out2_v - 0.3) > abs(rest - 0.3)
  let rest = dc_out2_v
end
let rest2_v = rest
echo "rest2_v = $&rest2_v"
if rest < rest_low_v
  let rest_low_v = rest
end
if rest > rest_high_v
  let rest_high_v = rest
end
let rest = $settled3
let dc_out3_v = v(out3)
if abs(dc_out3_v - 0.3) > abs(rest - 0.3)
  let rest = dc_out3_v
end
let rest3_v = rest
echo "rest3_v = $&rest3_v"
if rest < rest_low_v
  let rest_low_v = rest
end
if rest > rest_high_v
  let rest_high_v = rest
end

* a tile still held in start-up has no rest level
if $settled_startup > $half
  echo "startup is still high at the read"
  let rest_low_v = 0
  let rest_high_v = 0
end
if dc_startup_v > $half
  echo "startup stays high at the readout operating point"
  let rest_low_v = 0
  let rest_high_v = 0
end
echo "rest_low_v = $&rest_low_v"
echo "rest_high_v = $&rest_high_v"
.endc
.end
