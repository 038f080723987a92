* Lonket test-charge DAC
.subckt lonket_dac vdd vss vref b0 b1 b2 b3 b4 b5 b6 vdac

* bit drivers
XMdn0 g0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 0.3 pF of switch gate, edges of a few ns are enough for a static code
XMdp0 g0 b0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the nMOS for even edges
XMdn1 g1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMdn0
XMdp1 g1 b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XMdp0
XMdn2 g2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMdn0
XMdp2 g2 b2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XMdp0
XMdn3 g3 b3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMdn0
XMdp3 g3 b3 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XMdp0
XMdn4 g4 b4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMdn0
XMdp4 g4 b4 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XMdp0
XMdn5 g5 b5 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMdn0
XMdp5 g5 b5 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XMdp0
XMdn6 g6 b6 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMdn0
XMdp6 g6 b6 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XMdp0

* Give every leg the same switch pair. The pMOS wells sit on vref, so the
* on-resistance to vref is not raised by body effect. Each switch is about
* 30 Ohm at ss, 1.08 V, -20 C, under 0.1 % of the 39 kOhm leg, and the two
* sides differ by a few Ohm across corners.
XMp0 s0 g0 vref vref sg13_lv_pmos w=160u l=0.13u ng=10 ad=30.4p as=35.2p pd=163.8u ps=196.4u $ 33 Ohm at ss and Vsg of 0.8 V; 16 um fingers, few because each drawn finger is a device of its own in the extracted netlist, and short enough for the 20 um latch-up rule to the well tie
XMn0 s0 g0 vss vss sg13_lv_nmos w=24u l=0.13u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.36u $ 28 Ohm, between the pMOS at tt and at ss
XMp1 s1 g1 vref vref sg13_lv_pmos w=160u l=0.13u ng=10 ad=30.4p as=35.2p pd=163.8u ps=196.4u $ as XMp0
XMn1 s1 g1 vss vss sg13_lv_nmos w=24u l=0.13u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.36u $ as XMn0
XMp2 s2 g2 vref vref sg13_lv_pmos w=160u l=0.13u ng=10 ad=30.4p as=35.2p pd=163.8u ps=196.4u $ as XMp0
XMn2 s2 g2 vss vss sg13_lv_nmos w=24u l=0.13u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.36u $ as XMn0
XMp3 s3 g3 vref vref sg13_lv_pmos w=160u l=0.13u ng=10 ad=30.4p as=35.2p pd=163.8u ps=196.4u $ as XMp0
XMn3 s3 g3 vss vss sg13_lv_nmos w=24u l=0.13u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.36u $ as XMn0
XMp4 s4 g4 vref vref sg13_lv_pmos w=160u l=0.13u ng=10 ad=30.4p as=35.2p pd=163.8u ps=196.4u $ as XMp0
XMn4 s4 g4 vss vss sg13_lv_nmos w=24u l=0.13u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.36u $ as XMn0
XMp5 s5 g5 vref vref sg13_lv_pmos w=160u l=0.13u ng=10 ad=30.4p as=35.2p pd=163.8u ps=196.4u $ as XMp0
XMn5 s5 g5 vss vss sg13_lv_nmos w=24u l=0.13u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.36u $ as XMn0
XMp6 s6 g6 vref vref sg13_lv_pmos w=160u l=0.13u ng=10 ad=30.4p as=35.2p pd=163.8u ps=196.4u $ as XMp0
XMn6 s6 g6 vss vss sg13_lv_nmos w=24u l=0.13u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.36u $ as XMn0

* termination switch, held on to vss
XMpt st vdd vref vref sg13_lv_pmos w=160u l=0.13u ng=10 ad=30.4p as=35.2p pd=163.8u ps=196.4u $ as XMp0, held off
XMnt st vdd vss vss sg13_lv_nmos w=24u l=0.13u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.36u $ as XMn0, held on

* Build R and 2R from one unit only. The kit draws every rppd geometry with
* its own mean offset, so only identical units cancel. 2 um x 150 um gives
* 0.097 % sigma a unit (1000-resistor run on the kit's mismatch library).
XR0a s0 m0 vss rppd w=2u l=150u $ unit, 19.4 kOhm
XR0b m0 n0 vss rppd w=2u l=150u $ unit
XR1a s1 m1 vss rppd w=2u l=150u $ unit
XR1b m1 n1 vss rppd w=2u l=150u $ unit
XR2a s2 m2 vss rppd w=2u l=150u $ unit
XR2b m2 n2 vss rppd w=2u l=150u $ unit
XR3a s3 m3 vss rppd w=2u l=150u $ unit
XR3b m3 n3 vss rppd w=2u l=150u $ unit
XR4a s4 m4 vss rppd w=2u l=150u $ unit
XR4b m4 n4 vss rppd w=2u l=150u $ unit
XR5a s5 m5 vss rppd w=2u l=150u $ unit
XR5b m5 n5 vss rppd w=2u l=150u $ unit
XR6a s6 m6 vss rppd w=2u l=150u $ unit
XR6b m6 vdac vss rppd w=2u l=150u $ unit
XRta st mt vss rppd w=2u l=150u $ unit
XRtb mt n0 vss rppd w=2u l=150u $ unit

* series units
XRs0 n0 n1 vss rppd w=2u l=150u $ unit
XRs1 n1 n2 vss rppd w=2u l=150u $ unit
XRs2 n2 n3 vss rppd w=2u l=150u $ unit
XRs3 n3 n4 vss rppd w=2u l=150u $ unit
XRs4 n4 n5 vss rppd w=2u l=150u $ unit
XRs5 n5 vdac vss rppd w=2u l=150u $ unit

.ends lonket_dac
