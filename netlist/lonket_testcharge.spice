* Lonket test-charge source
.include lonket_dac.spice
.include lonket_inject.spice

.subckt lonket_testcharge vdd vss vref b0 b1 b2 b3 b4 b5 b6 inj vdac qout
Xdac vdd vss vref b0 b1 b2 b3 b4 b5 b6 vdac lonket_dac
Xinject vdd vss vdac inj qout lonket_inject
.ends lonket_testcharge
