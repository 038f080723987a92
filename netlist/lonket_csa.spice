* Lonket charge amplifier
.subckt lonket_csa vdd vss in out rst wafer rate0 rate1 ovl vraw startup vovl vbtail vbsink vbncas vbnref vbnano vbclamp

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

* gp and gpa clamps, each gated by the other
XMclp vdd gpa gp vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ gpa rests where gp does and stays there while out sits at the supply, so gp is held one Vgs under it; at zero Vgs it leaks 5 pA at slow to 3 nA at fast
XMclpa vdd gp gpa vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches XMclp, holding gpa when the input side is driven off

* pMOS cascode boost amplifiers, 2.5 uA each
XMbp gp xb vdd vdd sg13_lv_pmos w=80u l=0.5u ng=4 ad=15.2p as=21.2p pd=81.52u ps=122.1u $ deep weak inversion, so xb sits one small Vsg below vdd and leaves the output cascode room at slow
XMbpl gp vbnref vss vss sg13_lv_nmos w=32u l=8u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.28u $ half the 5 uA reference diode
XMbpa gpa xa vdd vdd sg13_lv_pmos w=80u l=0.5u ng=4 ad=15.2p as=21.2p pd=81.52u ps=122.1u $ copy of XMbp on the input side, so xa and xb sit at one level
XMbpla gpa vbnref vss vss sg13_lv_nmos w=32u l=8u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.28u $ matches XMbpl

* rate decoder, static CMOS; en1 from rate 1 up, en2 from rate 2 up, en4 at rate 3
XMdnp1 ratea rate0 nor_mid vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR of rate0 and rate1, series pMOS twice the inverter's
XMdnp2 nor_mid rate1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMdnn1 ratea rate0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMdnn2 ratea rate1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd1p en1 ratea vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd1n en1 ratea vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMdbp rateb rate1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ buffer of rate1
XMdbn rateb rate1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd2p en2 rateb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd2n en2 rateb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMdap1 ratec rate0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND of rate0 and rate1
XMdap2 ratec rate1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdan1 ratec rate0 nand_mid vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdan2 nand_mid rate1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd4p en4 ratec vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd4n en4 ratec vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* feedback copies, each a device, its gate follower and its own sink; rate switches in 1, 2, 4 or 8
* At full scale copy 0 conducts 0.79 nA at tt, 1.02 nA at slow and 1.65 nA at fast (rate bench). The
* leakage into in, of the input pair and the idle copies, adds 0.3, 0.1 and 1.1 nA to the average
* anode current that rate 0 carries.
XMfb0 in gfb0 out wfb0 sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u $ weak inversion; its n-well, on the gate through XMfba0, forward-biases the source by Vsg, which takes 70 mV off Vsg at slow, while a wider device would leak more than the replica at ff and 85 C
XMfbr0 gfb0 gfb0 out gfb0 sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u $ follower, a replica of XMfb0 at the same Vsg and well bias; at tt and slow XMfb0 conducts the sink's current at full scale, but at fast, where Vsg is 20 to 60 mV, about twice it (1.65 against 0.85 nA, rate and stability benches)
XMfbs0 sfb0 vbnano vss vss sg13_lv_nmos w=0.5u l=100u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.8 to 1.0 nA; 7 mV over vdss at slow and 94 mV at tt, but 18 mV under it at ss, bcs, 1.08 V, -20 C, where out rests at 0.280 V (stability bench)
XMfbw0 gfb0 vdd sfb0 vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ disconnects an idle copy's sink; copy 0 has its switches held on, so every copy sees the same ones
XMfbu0 gfb0 vdd vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds an idle copy's gate at vdd; 10 um long, so that off it leaks 0.7 % of the sink's current at fast (stability bench)
XMfba0 wfb0 vdd gfb0 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ device's well on its gate while active, as the follower's
XMfbb0 wfb0 vss vbncas vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ idle device's well on vbncas, which sits near in when hot; the drain junction then leaks little and gate tunnelling is left, 74 pA against 217 pA with the well at vdd (ff, 1.32 V, 85 C)
XMfbp0 wfb0 vdd vbncas vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ with XMfbb a transmission gate, so the idle well stays still at every corner; a well that followed out put its junctions and overlaps across Cf and took the gain down by 1.3 % at tt

XMfb1 in gfb1 out wfb1 sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u $ copy 1
XMfbr1 gfb1 gfb1 out gfb1 sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u
XMfbs1 sfb1 vbnano vss vss sg13_lv_nmos w=0.5u l=100u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfbw1 gfb1 en1 sfb1 vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfbu1 gfb1 en1 vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMfba1 wfb1 en1 gfb1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMfbb1 wfb1 ratea vbncas vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMfbp1 wfb1 en1 vbncas vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

XMfb2 in gfb2 out wfb2 sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u $ copy 2
XMfbr2 gfb2 gfb2 out gfb2 sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u
XMfbs2 sfb2 vbnano vss vss sg13_lv_nmos w=0.5u l=100u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfbw2 gfb2 en2 sfb2 vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfbu2 gfb2 en2 vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMfba2 wfb2 en2 gfb2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMfbb2 wfb2 rateb vbncas vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMfbp2 wfb2 en2 vbncas vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

XMfb3 in gfb3 out wfb3 sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u $ copy 3
XMfbr3 gfb3 gfb3 out gfb3 sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u
XMfbs3 sfb3 vbnano vss vss sg13_lv_nmos w=0.5u l=100u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfbw3 gfb3 en2 sfb3 vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfbu3 gfb3 en2 vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMfba3 wfb3 en2 gfb3 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMfbb3 wfb3 rateb vbncas vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMfbp3 wfb3 en2 vbncas vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

XMfb4 in gfb4 out wfb4 sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u $ copy 4
XMfbr4 gfb4 gfb4 out gfb4 sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u
XMfbs4 sfb4 vbnano vss vss sg13_lv_nmos w=0.5u l=100u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfbw4 gfb4 en4 sfb4 vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfbu4 gfb4 en4 vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMfba4 wfb4 en4 gfb4 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMfbb4 wfb4 ratec vbncas vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMfbp4 wfb4 en4 vbncas vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

XMfb5 in gfb5 out wfb5 sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u $ copy 5
XMfbr5 gfb5 gfb5 out gfb5 sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u
XMfbs5 sfb5 vbnano vss vss sg13_lv_nmos w=0.5u l=100u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfbw5 gfb5 en4 sfb5 vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfbu5 gfb5 en4 vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMfba5 wfb5 en4 gfb5 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMfbb5 wfb5 ratec vbncas vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMfbp5 wfb5 en4 vbncas vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

XMfb6 in gfb6 out wfb6 sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u $ copy 6
XMfbr6 gfb6 gfb6 out gfb6 sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u
XMfbs6 sfb6 vbnano vss vss sg13_lv_nmos w=0.5u l=100u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfbw6 gfb6 en4 sfb6 vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfbu6 gfb6 en4 vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMfba6 wfb6 en4 gfb6 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMfbb6 wfb6 ratec vbncas vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMfbp6 wfb6 en4 vbncas vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

XMfb7 in gfb7 out wfb7 sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u $ copy 7
XMfbr7 gfb7 gfb7 out gfb7 sg13_lv_pmos w=24u l=4u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.52u
XMfbs7 sfb7 vbnano vss vss sg13_lv_nmos w=0.5u l=100u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfbw7 gfb7 en4 sfb7 vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfbu7 gfb7 en4 vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMfba7 wfb7 en4 gfb7 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMfbb7 wfb7 ratec vbncas vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMfbp7 wfb7 en4 vbncas vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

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

* overload comparator on out, threshold vovl
XMot ot vbnref vss vss sg13_lv_nmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 0.3 uA, an eighth of a finger of the reference diode
XMoa oa out ot vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ off below the threshold, so out sees little more than its gate
XMob ob vovl ot vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches XMoa
XMoh oh vovl ot vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ doubles the threshold side below the threshold, which lifts the rising trip by about nUT ln 2
XMos ob ovn oh vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drops XMoh once the comparator has fired
XMopa oa oa vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMopb ob oa vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches XMopa
XMogp ovn ob vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMogn ovn vbnref vss vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 0.15 uA load, so ovn swings rail to rail and the inverter draws nothing at rest
XMoip ovl ovn vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMoin ovl ovn vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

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
XCwob ob vss cparasitic c=5f
XCwovn ovn vss cparasitic c=5f
XCwovl ovl vss cparasitic c=20f
XCwfi in vss cparasitic c=20f
XCwfo out vss cparasitic c=20f
XCwe1 en1 vss cparasitic c=10f
XCwe2 en2 vss cparasitic c=10f
XCwe4 en4 vss cparasitic c=20f
XCwg0 gfb0 vss cparasitic c=5f
XCwg1 gfb1 vss cparasitic c=5f
XCwg2 gfb2 vss cparasitic c=5f
XCwg3 gfb3 vss cparasitic c=5f
XCwg4 gfb4 vss cparasitic c=5f
XCwg5 gfb5 vss cparasitic c=5f
XCwg6 gfb6 vss cparasitic c=5f
XCwg7 gfb7 vss cparasitic c=5f
XCwr vrest vss cparasitic c=50f
.ends lonket_csa
