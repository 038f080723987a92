* Lonket charge amplifier
.subckt lonket_csa vdd vss in out rst wafer vraw startup vbtail vbsink vbncas vbnref vbnano vbclamp

* input pair, 160 uA a side
XMin fold_b in tail tail sg13_lv_pmos w=800u l=0.5u ng=40 ad=152p as=158p pd=815.2u ps=855.8u $ weak inversion, gm/ID 24 gives 3.8 mS; 400 um2 sets the 1/f line, and a longer pair lost more on capacitance
XMref fold_a vrest tail tail sg13_lv_pmos w=800u l=0.5u ng=40 ad=152p as=158p pd=815.2u ps=855.8u $ matches XMin
XMtail tail vbtail vdd vdd sg13_lv_pmos w=1280u l=4u ng=64 ad=243.2p as=249.2p pd=1304u ps=1345u $ 320 uA, 64 fingers of the bias diode; 4 um long so the diode's 1/f is not copied 64 times

* folding sinks, 175 uA each
XMsa fold_a vbsink vss vss sg13_lv_nmos w=490u l=3u ng=35 ad=95.2p as=95.2p pd=517.6u ps=517.6u $ gm/ID 15 at 85 C keeps vdss near 0.15 V; 3 um long for 1/f; 35 fingers of the 2-finger replica at 10 uA
XMsb fold_b vbsink vss vss sg13_lv_nmos w=490u l=3u ng=35 ad=95.2p as=95.2p pd=517.6u ps=517.6u $ matches XMsa

* nMOS cascodes, 15 uA, weak inversion
XMca mir vbncas fold_a vss sg13_lv_nmos w=48u l=0.5u ng=6 ad=9.12p as=11.52p pd=50.28u ps=66.88u $ gm/ID near 27, vdss near its weak-inversion floor; 6 times the replica XMnc
XMcb out gn fold_b vss sg13_lv_nmos w=48u l=0.5u ng=6 ad=9.12p as=11.52p pd=50.28u ps=66.88u $ boosted output cascode

* pMOS cascode mirror, 15 uA
XMpa xa mir vdd vdd sg13_lv_pmos w=18u l=1u ng=2 ad=3.42p as=6.12p pd=18.76u ps=37.36u $ gm/ID 10 for low noise; small area keeps the mirror pole high
XMpb xb mir vdd vdd sg13_lv_pmos w=18u l=1u ng=2 ad=3.42p as=6.12p pd=18.76u ps=37.36u $ matches XMpa
XMpca mir gpa xa xa sg13_lv_pmos w=40u l=0.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u $ gm/ID 20; n-well on its source so the Vsg leaves gp room at slow
XMpcb out gp xb xb sg13_lv_pmos w=40u l=0.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u $ boosted output cascode, matches XMpca

* nMOS cascode boost amplifier, 10 uA a side
XMbnt bnt vbtail vdd vdd sg13_lv_pmos w=80u l=4u ng=4 ad=15.2p as=21.2p pd=81.52u ps=122.1u $ 20 uA, four fingers of the main tail; its current takes the amplifier's noise across the folding node down
XMbna bnm fold_a bnt bnt sg13_lv_pmos w=12u l=4u ad=4.08p as=4.08p pd=24.68u ps=24.68u $ strong inversion lifts the tail so gn can sit near 0.5 V; 48 um2 for 1/f
XMbnb gn fold_b bnt bnt sg13_lv_pmos w=12u l=4u ad=4.08p as=4.08p pd=24.68u ps=24.68u $ matches XMbna
XMbnla bnm bnm vss vss sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ mirror load at gm/ID 8, under the input's gm so its noise counts less
XMbnlb gn bnm vss vss sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches XMbnla

* gn clamp
XMcl vdd vbclamp gn vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ four units; holds gn up when a full-scale pulse cuts the input side off

* pMOS cascode boost amplifiers, 2.5 uA each
XMbp gp xb vdd vdd sg13_lv_pmos w=80u l=0.5u ng=4 ad=15.2p as=21.2p pd=81.52u ps=122.1u $ deep weak inversion, so xb sits one small Vsg below vdd and leaves the output cascode room at slow
XMbpl gp vbnref vss vss sg13_lv_nmos w=32u l=8u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.28u $ half the 5 uA reference diode
XMbpa gpa xa vdd vdd sg13_lv_pmos w=80u l=0.5u ng=4 ad=15.2p as=21.2p pd=81.52u ps=122.1u $ copy of XMbp on the input side, so xa and xb sit at one level
XMbpla gpa vbnref vss vss sg13_lv_nmos w=32u l=8u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.28u $ matches XMbpl

* feedback device and gate follower, about 1 nA replica
XMfb in gfb out gfb sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u $ weak inversion; its n-well on gfb forward-biases the source by Vsg, which takes 70 mV off Vsg at slow, while a wider device would leak more than the replica at ff and 85 C
XMfbr gfb gfb out gfb sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u $ replica of XMfb; same Vsg and well bias, so the large-signal current follows the sink
XMfbs gfb vbnano vss vss sg13_lv_nmos w=0.5u l=100u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ under 1 nA at every corner, so gfb keeps vdss at slow; XMfb still carries 1.5 to 2.6 nA at large signal at 85 C, three times the input leakage at ff

* feedback capacitor and reset switch
XCf in out cap_cmim w=73u l=73u $ 8 pF; top plate on in
XMrst in rst out vss sg13_lv_nmos w=30u l=0.13u ng=2 ad=5.7p as=10.2p pd=30.76u ps=61.36u $ a third of the first cut's 200 Ohm keeps the pole with the input capacitance far above the reset loop's crossover
XMsrst in startup out vss sg13_lv_nmos w=30u l=0.13u ng=2 ad=5.7p as=10.2p pd=30.76u ps=61.36u $ matches XMrst, so the reset loop closed by startup alone is the one that reset_pm_deg holds

* rest filter
XMfl vrest gfl vraw gfl sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u $ n-well on gfl as in the feedback follower, so gfl keeps vdss at slow; conducts 1.5 nA or more at 85 C, three times the reference input's leakage at ff
XMflr gfl gfl vraw gfl sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u $ replica of XMfl
XMfls gfl vbnano vss vss sg13_lv_nmos w=0.5u l=100u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches XMfbs
XCfl vrest vss cap_cmim w=230u l=230u $ 80 pF holds the filter noise down
XMsw vraw startup vrest vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ shorts the filter until vraw is valid

* loop compensation
XCout out outz cap_cmim w=68u l=68u $ 7 pF holds the main loop's crossover under the boost loops' and the folding pole; the reset loop crosses above the nMOS boost loop at fast and leans on the series zero
XRout outz vss vss rppd w=2u l=4u $ about 550 Ohm, a zero near 40 MHz that lifts the reset loop's margin at ss, -20 C with bcs passives
XCgn gn gnz cap_cmim w=15.7u l=15.7u $ 0.37 pF, dominant pole of the nMOS boost loop
XRgn gnz vss vss rppd w=0.5u l=41u $ about 21 kOhm, zero near the boost loop's crossover
XCgp gp vdd cap_cmim w=16u l=16u $ 0.39 pF puts the pMOS boost loop near 26 MHz
XCgpa gpa vdd cap_cmim w=16u l=16u $ matches XCgp
XCmir mir vdd cap_cmim w=14u l=14u $ 0.3 pF takes the mirror's diode loop under the input-side cascode's pole

* wafer-test compensation, clear in readout
XCwaf out waf cap_cmim w=82u l=82u $ 10 pF holds the reset loop's crossover under the folding pole with a bare pad
XMwaf waf wafer vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ on-resistance gives the series zero; source on vss, so it does not move with out
XCwwaf waf vss cparasitic c=60f $ Metal5 plate of the cmim to the substrate

* bias decoupling
XCdt vbtail vdd cap_cmim w=115u l=115u $ 20 pF
XCds vbsink vss cap_cmim w=20u l=20u $ 0.6 pF
XCdnc vbncas vss cap_cmim w=115u l=115u $ 20 pF
XCdr vbnref vss cap_cmim w=15u l=15u $ 0.34 pF
XCdn vbnano vss cap_cmim w=15u l=15u $ 0.34 pF
XCdc vbclamp vss cap_cmim w=15u l=15u $ 0.34 pF

* wire loads
XCwin in vss cparasitic c=200f
XCwout out vss cparasitic c=100f
XCwfa fold_a vss cparasitic c=30f
XCwfb fold_b vss cparasitic c=30f
XCwt tail vss cparasitic c=50f
XCwm mir vss cparasitic c=20f
XCwr vrest vss cparasitic c=50f
.ends lonket_csa
