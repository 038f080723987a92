* Lonket bias generator
.subckt lonket_bias vdd vss iref vref rst_n vrest vovl vbtail vbsink vbncas vbnref vbnano vbclamp

* reference stack, 5 uA
XMrefc iref iref vbnref vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ cascode diode, half the width of XMtc, so the tail source XMtn sits above vdss when hot
XMref vbnref vbnref vss vss sg13_lv_nmos w=64u l=8u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.8u $ 8 um long, so its 1/f is small in every copy; 64 um wide keeps the copies near weak inversion, whose vdss the 0.18 V folding level leaves room for at fast

* tail bias
XMtc vbtail iref tn vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode
XMtn tn vbnref vss vss sg13_lv_nmos w=63u l=8u ng=8 ad=11.97p as=14.33p pd=66.01u ps=82.54u $ copies 5 uA; 1 um narrower than XMref, because it sits saturated and XMref at its own Vgs
XMtp vbtail vbtail vdd vdd sg13_lv_pmos w=20u l=4u ad=6.8p as=6.8p pd=40.68u ps=40.68u $ one finger of the tail, 5 uA

* rest reference, 2.5 uA branches
XMrp va vbtail vdd vdd sg13_lv_pmos w=10u l=4u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 2.5 uA
XMrd va va vr vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ dense diode, nearer strong inversion than XMrf
XRrest vr vss vss rppd w=0.5u l=97u $ about 49 kOhm; with the two Vgs terms it holds vraw within 0.28 to 0.35 V at every corner and crossing, wcs passives at 85 C the highest
XMrf vdd va vraw vss sg13_lv_nmos w=30u l=2u ng=2 ad=5.7p as=10.2p pd=30.76u ps=61.36u $ sparse follower; its Vgs difference to XMrd rises with temperature, as vdss does
XMrs vraw vbnref vss vss sg13_lv_nmos w=32u l=8u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.28u $ 2.5 uA

* nMOS cascode bias from a replica of the folding stack
XMrf2 vdd va fold vss sg13_lv_nmos w=1.9u l=2u ad=0.646p as=0.646p pd=4.48u ps=4.48u $ denser than XMrf, so fold sits about 0.14 V (more when hot) below vraw
XMns fold vbnref vss vss sg13_lv_nmos w=64u l=8u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.8u $ 5 uA, the follower's 2.5 uA and the replica's
XMnp vbncas vbtail vdd vdd sg13_lv_pmos w=10u l=4u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 2.5 uA
XMnc vbncas vbncas fold vss sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ density of XMca, so the folding nodes sit at fold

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

* rest filter
XMfl vrest gfl vraw gfl sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u $ n-well on gfl as in the feedback follower, so gfl keeps vdss at slow; conducts 1.5 nA or more at 85 C, three times the reference input's leakage at ff
XMflr gfl gfl vraw gfl sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u $ replica of XMfl
XMfls gfl vbnano vss vss sg13_lv_nmos w=0.5u l=100u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches XMfbs
XCfl vrest vss cap_cmim w=230u l=230u $ 80 pF holds the filter noise down

* fast start while rst_n is low
XMsw vraw rstb vrest vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ shorts the filter
XMip rstb rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum inverter, drives one switch gate
XMin rstb rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half the pMOS, switching threshold near mid-supply

* overload threshold, 13/16 of vref
XRov1 vref ov1 vss rppd w=0.5u l=97u $ one unit, about 49 kOhm; 16 units draw 1 uA from vref
XRov2 ov1 ov2 vss rppd w=0.5u l=97u
XRov3 ov2 vovl vss rppd w=0.5u l=97u
XRov4 vovl ov4 vss rppd w=0.5u l=97u
XRov5 ov4 ov5 vss rppd w=0.5u l=97u
XRov6 ov5 ov6 vss rppd w=0.5u l=97u
XRov7 ov6 ov7 vss rppd w=0.5u l=97u
XRov8 ov7 ov8 vss rppd w=0.5u l=97u
XRov9 ov8 ov9 vss rppd w=0.5u l=97u
XRov10 ov9 ov10 vss rppd w=0.5u l=97u
XRov11 ov10 ov11 vss rppd w=0.5u l=97u
XRov12 ov11 ov12 vss rppd w=0.5u l=97u
XRov13 ov12 ov13 vss rppd w=0.5u l=97u
XRov14 ov13 ov14 vss rppd w=0.5u l=97u
XRov15 ov14 ov15 vss rppd w=0.5u l=97u
XRov16 ov15 vss vss rppd w=0.5u l=97u
XCov vovl vss cap_cmim w=15u l=15u $ 0.34 pF takes the comparators' kickback

* wire loads
XCwr vrest vss cparasitic c=50f
XCwt vbtail vss cparasitic c=30f
XCwov vovl vss cparasitic c=30f
.ends lonket_bias
