* Lonket readout channel
.include lonket_bias.spice
.include lonket_csa.spice
.include lonket_testcharge.spice

.subckt lonket_channel vdd vss iref vref rst_n in out rst wafer rate0 rate1 ovl inj b0 b1 b2 b3 b4 b5 b6
Xbias vdd vss iref vref rst_n vraw startup vovl vbtail vbsink vbncas vbnref vbnano vbclamp lonket_bias
Xcsa vdd vss in out rst wafer rate0 rate1 ovl vraw startup vovl vbtail vbsink vbncas vbnref vbnano vbclamp lonket_csa
Xtest vdd vss vref b0 b1 b2 b3 b4 b5 b6 inj vdac in lonket_testcharge

* bias bus wiring
XCwbt vbtail vss cparasitic c=40f
XCwbs vbsink vss cparasitic c=40f
XCwbnc vbncas vss cparasitic c=40f
XCwbr vbnref vss cparasitic c=40f
XCwbn vbnano vss cparasitic c=40f
XCwbc vbclamp vss cparasitic c=40f
XCwraw vraw vss cparasitic c=60f
XCwst startup vss cparasitic c=40f
XCwovl vovl vss cparasitic c=40f

* test charge to the amplifier input, about 120 um outside the drawn block
XCwq in vss cparasitic c=25f
.ends lonket_channel
