* Lonket bias generator
.subckt lonket_bias vdd vss iref vref rst_n vraw startup vovl vbtail vbsink vbncas vbnref vbnano vbclamp

* reference stack, 5 uA
XMrefc iref iref vbnref vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ cascode diode, half the width of XMtc, so the tail source XMtn sits above vdss when hot
XMref vbnref vbnref vss vss sg13_lv_nmos w=64u l=8u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.8u $ 8 um long, so its 1/f is small in every copy; 64 um wide keeps the copies near weak inversion, whose vdss the 0.18 V folding level leaves room for at fast

* tail bias
XMtc vbtail iref tn vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode
XMtn tn vbnref vss vss sg13_lv_nmos w=63u l=8u ng=8 ad=11.97p as=14.33p pd=66.01u ps=82.54u $ copies 5 uA; 1 um narrower than XMref, because it sits saturated and XMref at its own Vgs
XMtp vbtail vbtail vdd vdd sg13_lv_pmos w=20u l=4u ad=6.8p as=6.8p pd=40.68u ps=40.68u $ one finger of the tail, 5 uA

* tail line boost while rst_n is low
XMtpb vbtail vbtail tpb vdd sg13_lv_pmos w=60u l=4u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u $ three times XMtp at its density, so vbtail does not move when the boost stops
XMtps tpb rst_n vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u $ wide, so XMtpb loses little Vsg
XMtcb vbtail iref tnb vss sg13_lv_nmos w=12u l=2u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u $ three times XMtc, so the boost sink sees XMtn's drain voltage
XMtnb tnb vbnref tnbs vss sg13_lv_nmos w=189u l=8u ng=24 ad=35.91p as=38.27p pd=198.1u ps=214.5u $ 15 uA; four channels hang about 340 pF on vbtail
XMtns tnbs rstb vss vss sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u $ switch; rst_n rather than startup stops the boost, because a boost inside the start-up loop cost the operating point at fast
XMrbp rstb rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrbn rstb rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* rest divider on vref, 40 identical units of about 500 Ohm: fold at 9, vraw at 17, vovl at 33
XRd01 vss d01 vss rppd w=2u l=3.6u
XRd02 d01 d02 vss rppd w=2u l=3.6u
XRd03 d02 d03 vss rppd w=2u l=3.6u
XRd04 d03 d04 vss rppd w=2u l=3.6u
XRd05 d04 d05 vss rppd w=2u l=3.6u
XRd06 d05 d06 vss rppd w=2u l=3.6u
XRd07 d06 d07 vss rppd w=2u l=3.6u
XRd08 d07 d08 vss rppd w=2u l=3.6u
XRd09 d08 fold vss rppd w=2u l=3.6u
XRd10 fold d10 vss rppd w=2u l=3.6u
XRd11 d10 d11 vss rppd w=2u l=3.6u
XRd12 d11 d12 vss rppd w=2u l=3.6u
XRd13 d12 d13 vss rppd w=2u l=3.6u
XRd14 d13 d14 vss rppd w=2u l=3.6u
XRd15 d14 d15 vss rppd w=2u l=3.6u
XRd16 d15 d16 vss rppd w=2u l=3.6u
XRd17 d16 vraw vss rppd w=2u l=3.6u
XRd18 vraw d18 vss rppd w=2u l=3.6u
XRd19 d18 d19 vss rppd w=2u l=3.6u
XRd20 d19 d20 vss rppd w=2u l=3.6u
XRd21 d20 d21 vss rppd w=2u l=3.6u
XRd22 d21 d22 vss rppd w=2u l=3.6u
XRd23 d22 d23 vss rppd w=2u l=3.6u
XRd24 d23 d24 vss rppd w=2u l=3.6u
XRd25 d24 d25 vss rppd w=2u l=3.6u
XRd26 d25 d26 vss rppd w=2u l=3.6u
XRd27 d26 d27 vss rppd w=2u l=3.6u
XRd28 d27 d28 vss rppd w=2u l=3.6u
XRd29 d28 d29 vss rppd w=2u l=3.6u
XRd30 d29 d30 vss rppd w=2u l=3.6u
XRd31 d30 d31 vss rppd w=2u l=3.6u
XRd32 d31 d32 vss rppd w=2u l=3.6u
XRd33 d32 vovl vss rppd w=2u l=3.6u
XRd34 vovl d34 vss rppd w=2u l=3.6u
XRd35 d34 d35 vss rppd w=2u l=3.6u
XRd36 d35 d36 vss rppd w=2u l=3.6u
XRd37 d36 d37 vss rppd w=2u l=3.6u
XRd38 d37 d38 vss rppd w=2u l=3.6u
XRd39 d38 d39 vss rppd w=2u l=3.6u
XRd40 d39 vref vss rppd w=2u l=3.6u

* nMOS cascode bias from a replica of the folding stack
XMnp vbncas vbtail vdd vdd sg13_lv_pmos w=10u l=4u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 2.5 uA
XMnc vbncas vbncas fold vss sg13_lv_nmos w=10.4u l=0.5u ad=3.536p as=3.536p pd=21.48u ps=21.48u $ sparser than XMca, whose drain voltage lowers its threshold; 10.4 um sets the folding nodes where the output cascode at fast and the sink at ss, 1.08 V, 85 C keep about 5 mV each in the worst of 30 samples (5.5 and 4.6 mV, stability bench), against 1.6 and 9.0 mV at 9.6 um
XMns fold vbnref vss vss sg13_lv_nmos w=32u l=8u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.28u $ takes XMnc's 2.5 uA back out of the divider, so the taps do not move with the bias current

* sink bias through a replica cascode
XMsp vbsink vbtail vdd vdd sg13_lv_pmos w=40u l=4u ng=2 ad=7.6p as=13.6p pd=40.76u ps=81.36u $ 10 uA; the sinks copy it 17.5 times, and more current here bought little noise for its power
XMsc vbsink vbncas sfold vss sg13_lv_nmos w=32u l=0.5u ng=2 ad=6.08p as=10.88p pd=32.76u ps=65.36u $ density of XMca; its drain sits at the sinks' Vgs, so at fast it leaves saturation, sfold falls under the folding level and the sinks carry about 2 % more
XMsn sfold vbsink vss vss sg13_lv_nmos w=28u l=3u ng=2 ad=5.32p as=9.52p pd=28.76u ps=57.36u $ 2 fingers of a sink

* boost clamp gate, one clamp unit on a low diode
XMcp vbclamp vbtail vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 1 uA
XMct vbclamp vbclamp clampbase vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit of the clamp in the amplifier
XMcd clampbase clampbase vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ wide and low, so the clamp carries little in readout

* nano-ampere bias
XMop vbnano vbtail vdd vdd sg13_lv_pmos w=1u l=25u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 50 nA
XMod vbnano vbnano vss vss sg13_lv_nmos w=10u l=10u ng=10 ad=1.9p as=2.2p pd=13.8u ps=16.4u $ 1 um fingers like the nano-ampere sinks

* vref detector
XMvm vmirror vbnref vss vss sg13_lv_nmos w=0.64u l=8u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ a hundredth of XMref, 22 to 51 nA over the corners
XMvd vmirror vmirror vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMvp refbad vmirror vdd vdd sg13_lv_pmos w=5u l=4u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ five times XMvd, 110 to 250 nA; the detector takes nothing from vbtail, whose boost rst_n switches
XMvn refbad vref vss vss sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ narrow and long, so it outruns the pull-up only once vref passes 0.45 to 0.59 V at every corner and crossing; its gate is on vref, not on a tap, because a tap that the filter switches load closed a loop that cost the operating point at slow
XMokp refok refbad vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMokn refok refbad vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* release delay
XCdly delay vdd cap_cmim w=36u l=36u $ 2 pF to vdd, so delay rises with the supply ramp and the count starts from the top
XMdr delay refok vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ restarts the count whenever vref drops
XMds delay refok dsink vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdc dsink vbnano vss vss sg13_lv_nmos w=10u l=10u ng=10 ad=1.9p as=2.2p pd=13.8u ps=16.4u $ copy of XMod, 50 nA at every corner, so delay reaches the inverter's threshold about 20 us after vref and the nano-ampere bias are up
XMrdp ready delay vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrdn ready delay vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* startup, high unless rst_n and ready are both high
XMstp1 startup ready vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives four channels' switch gates
XMstp2 startup rst_n vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMstn1 startup ready snand vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMstn2 snand rst_n vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* overload threshold decoupling
XCov vovl vss cap_cmim w=15u l=15u $ 0.34 pF takes the comparators' kickback

* wire loads
XCwt vbtail vss cparasitic c=30f
XCwov vovl vss cparasitic c=30f
XCwf fold vss cparasitic c=20f
XCwd delay vss cparasitic c=10f
.ends lonket_bias
