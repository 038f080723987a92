Design notes
============

Boost amplifier ran into its rail at full scale
-----------------------------------------------
A 1.59 pC pulse cut off the input side of the folding node, and the nMOS boost amplifier pulled ``gn`` down to 0.08 V. The output overshot by 19 % while the cascode recovered. A source-follower clamp on ``gn`` was added, whose gate comes from a diode stack in the bias generator, and the overshoot fell to about 1 % (pulse bench at tt).

Clamp loaded the boost amplifier
--------------------------------
The first clamp carried 0.1 uA in readout and cut the boost loop's DC gain from 21 dB to 12 dB (stability bench at tt). The base diode of the clamp bias was made four times wider, so the clamp carries 9 nA in readout and still holds ``gn`` above 0.28 V.

Feedback replica sink in triode
-------------------------------
A narrow feedback pMOS needed a source-gate voltage larger than the output level, so the 2 nA replica sink had no room and sat in triode. The feedback pMOS and its replica were widened to 20 um by 2 um, which brings the source-gate voltage near 0.15 V.

Nano-ampere bias off by a factor of 2.4
---------------------------------------
The first nano-ampere branch gave 2.4 times the intended current. The pMOS source was lengthened to 25 um.

Noise summary needs its point count
-----------------------------------
ngspice writes per-device noise spectra only when the noise analysis is given its summary argument. The noise bench requests it, writes an ASCII raw file and checks that the device spectra add up to the total before it prints the group shares.

Control-block parameters
------------------------
Deck parameters such as ``{vdd}`` are not expanded inside ``.control``. The benches measure the supply from its source node instead.

Missing logic image passes silently in d_cosim
----------------------------------------------
When Icarus fails or the compiled image is missing, d_cosim only warns and ngspice exits 0. The sequence bench then fails in its post script, which finds no strobe.

Stability bench stopped on a solved operating point
---------------------------------------------------
At fast the operating point of the stability deck met a singular matrix at a DAC ladder node, which dynamic gmin stepping then solved. The bench treated the warning alone as fatal and gave no figure. It now accepts the warning only where every gmin stepping completed, and it fails when the output does not rest between 0.2 and 0.4 V.

Normalised figures could not see the charge scale
-------------------------------------------------
A ladder wired backwards gave the same DNL and INL as a good one, and half the charge per code or a reversed code scale left the residual at zero, because all three are normalised to their own span. The DAC post script now fails on a ladder that falls with code and prints the endpoint LSB, the sequence post script fails on a slope that is not positive and prints it, and the rows dac_lsb_mv and sequence_slope_mv hold both scales. The cases are in ``tests/test_post_dac.py`` and ``tests/test_post_sequence.py`` (run with ``make test``).

ENC misses at every crossing
----------------------------
The first transistor cut misses enc_e at all five crossing corners, from 1011 e at ss with bcs passives and 1014 e at ff, 1.08 V, -20 C up to 1326 e at ss, 1.08 V, 85 C and 1353 e at ff, 1.08 V, 85 C with wcs passives (limit 1000 e). The hot crossings are worst, with the input pair at 785 to 819 e and the boost amplifiers at 607 to 681 e, so the cause is that of the misses at the three corners. The amplifier redesign of the ENC attempts below mends it, and ``records/crossings.md`` holds the crossings run again on it. Every other row that applies there is met. Note that the charge gain follows the cmim corner through Cf, so it is 138.0 mV/pC with bcs passives and 113.1 mV/pC with wcs passives, inside gain_corners but outside the band that gain_typ holds at typical only. The run is ``make crossings``, recorded in ``records/crossings.md``.

Ideal wire loads refused by LVS
-------------------------------
The first LVS run of ``lonket_testcharge`` stopped because its schematic held the two estimated wire loads (``XCvdac``, ``XCqout``), which are ideal elements that cannot be drawn. They were removed, since the extracted netlist now carries the block's own wiring (``signoff run signoff/lonket_testcharge.toml --only drc,lvs``). Note that the wire from ``qout`` to the amplifier input lies outside the block.

Switch PCells leave their gates apart
-------------------------------------
The kit's multi-finger transistor PCells draw each finger's gate as a separate poly stripe. The switches get a poly bar across the stripe ends with one contact per finger and a Metal1 bar over it. The first bar ended at the outer stripes, so its end contacts stood outside the poly and the Metal1 (Cnt.g, Cnt.h, M1.c, M1.c1). The bar now runs 0.15 um past the outer stripes (same run).

pSD gaps between the pMOS switches
----------------------------------
The pMOS switches stand 9 um apart, and the pSD of neighbouring PCells was 0.18 um apart against 0.31 um (pSD.b). A pSD rectangle now fills the row, which merges them (same run).

Flat extraction in the gradient bench
-------------------------------------
KLayout's resistor extractor, run hierarchically, left every rppd unit inside its PCell's subcircuit, so the top circuit held no resistor. The gradient bench extracts flat, which puts every device in the top circuit with its position.

Sequence post script stopped on repeated time points
----------------------------------------------------
With the extracted test-charge generator, ``signoff sim signoff/lonket.toml sequence --corner tt --at vdd=1.08`` simulated to the end, but the post script stopped because three rows of ``sequence.txt`` carried the same time (120.753 us). The deck's ``wrdata`` prints six significant digits, and ngspice took two steps under 1 ns there. With the two repeated rows dropped from a copy of the file, the post script gave a residual of 0.036 % and peaks from 3.91 mV (code 7) to 72.72 mV (code 127). The bench now prints twelve digits (``set numdgt=12``).

Extracted switches slowed the sequence bench
--------------------------------------------
On the extracted test-charge generator the sequence bench took 10 min at tt, 1.08 V, against 3.8 min on the schematic (``signoff sim signoff/lonket.toml sequence --corner tt --at vdd=1.08``, with and without ``--schematic``). ngspice's own accounting on a 60 us cut of the same deck showed the same number of time points and 50 % more matrix load time, because every drawn finger of the 160 um ladder switches becomes a PSP device of its own in the extracted netlist. The switches went from 16 fingers to 10 (16 um each, inside the 20 um latch-up distance to the well tie, rule LU.a) and the nMOS switches from 4 fingers to 2, which brought the run to 9.3 min.

Output cascode in triode at fast
--------------------------------
At ff, 1.32 V, 85 C the boosted nMOS output cascode had 33 mV across it, and the main loop's DC gain fell to 44.5 dB (first cut, ``signoff sim signoff/lonket.toml stability --corner fast``). Its gate came from a strong-inversion diode that does not track the weak-inversion cascodes, and the rest level came from an rppd resistor alone, which is lowest at the fast corner. A deck of the first cut's resistor alone at 5 uA gave 0.266 V at bcs and 85 C, against 0.320 V at wcs and -20 C. The rest level now comes from ``vraw = I R + Vgs(XMrd) - Vgs(XMrf)`` in lonket_bias, whose Vgs difference rises with temperature as vdss does, so the output rests between 0.296 and 0.349 V at every corner and crossing (startup bench). The cascode gate comes from a second follower (XMrf2) and a replica cascode (XMnc) at the cascodes' density, which put the folding nodes about 0.14 V below ``vraw`` (0.136 V at slow). The sinks run near gm/ID 15 at 85 C. The smallest margin is now the output cascode's 7.7 mV at fast.

pMOS boost amplifier railed at slow
-----------------------------------
At ss, 1.08 V, -20 C the pMOS boost amplifier's load sat in triode with ``gp`` at 0.09 V, and the boost loop's DC gain fell to 18 dB (``signoff sim signoff/lonket.toml stability --corner slow``). The output cascode's source-to-well voltage raised its threshold. The pMOS cascodes now have their n-wells on their sources, which lifts ``gp`` to 0.19 V at slow and leaves its load 57 mV of margin.

Input-side mirror at another level than the output side
-------------------------------------------------------
With the sinks' bias line copied 10 times into each sink and 17 uA in the cascodes, the bias group took 557 e at fast (``signoff sim signoff/lonket.toml noise --corner fast``). The input-side mirror device sat at another drain voltage than the output-side one, so the common-mode sink current did not cancel at the output. The input-side pMOS cascode now has its own copy of the boost device (XMbpa, XMbpla), so both mirror drains sit at one level by construction, and the bias group fell to 151 e. The ``vbpcas`` line was removed from the bias bus.

Tail bias noise reached the input
---------------------------------
The 5 um by 1 um tail diode's 1/f noise, copied 48 times into the tail, gave 200 e at tt (``signoff sim signoff/lonket.toml noise --corner tt``, shares from ``.venv/bin/python sizing/noise_shares.py``). Tail current noise does not cancel at the output, and its share grew to 295 e when the pair was made twice as long, which points to coupling through the input device's gate capacitance. Every mirror on ``vbtail`` is now 4 um long and every mirror on ``vbnref`` 8 um long, and ``vbtail`` and ``vbncas`` carry 20 pF each in the amplifier. The diode's share fell to 62 e.

Feedback device noise at fast
-----------------------------
An 80 um wide feedback device, widened to give the 2 nA sink room at slow, took 508 e at fast (``signoff sim signoff/lonket.toml noise --corner fast``), against 367 e at 20 um. At 85 C its share grows with width (20, 40 and 80 um gave 367, 419 and 508 e) and also with a shorter channel (20 um by 0.5 um gave 414 e). The mechanism was not isolated. The feedback device is back at 20 um by 2 um. The 1.9 nA sink (XMfbs) then has only 49 mV across it at slow and is not saturated there. It still carries 2.4 nA, because in weak inversion the current at 2 UT is within 15 % of its saturated value, so it is not held to vdss by the stability bench. Its current at 85 C is 1.93 nA at fast and ff at 1.08 V, and 2.21 nA at ss at 1.08 V, which is over three times the input node's 0.6 nA leakage.

nMOS boost loop margin
----------------------
With about 17 uA in the cascodes the folding pole fell, and the nMOS boost loop had 39 degrees at tt and 43 degrees at fast (``signoff sim signoff/lonket.toml stability --corner tt``). A 0.15 pF capacitor with a 51 kOhm rppd in series on ``gn`` gives the boost loop a dominant pole and a zero near its crossover, and 5.8 pF on ``out`` keeps the main loop's crossover (14 to 18 MHz) under the boost loops'. A reset switch three times wider (about 70 Ohm) keeps the reset loop at 57.6 degrees or more.

Singular matrix on another ladder node
--------------------------------------
The stability bench first accepted the singular-matrix note only at ``xdac.m4`` and ``xdac.mt``, the nodes that the fast run named. Once the bench added its operating points, ngspice named ``n0``, then ``m1``, ``m2`` and ``m6``, and at ff with wcs resistors it named two nodes in one note (``check nodes xchan.xtest.xdac.n2 and xchan.xtest.xdac.m6``). The bench now accepts every inner node of the R-2R ladder by name, in both note forms, and fails on any other node.

ENC attempts
------------
The first cut gave 1140 e at tt, 1135 e at slow and 1226 e at fast. Each figure below is ``enc_e`` from ``signoff sim signoff/lonket.toml noise --corner CORNER``. The netlists of attempts 1 and 2 are not kept, and their figures were taken by the same command on those netlists.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - slow
     - fast
   * - 1
     - 938
     - 881
     - 1144
   * - 2
     - 929
     - 868
     - 1059
   * - 3
     - 859
     - 809
     - 960
   * - 4
     - 818
     - 763
     - 901

Attempt 1 moved current into the pair (240 uA) and out of the cascodes, took the folding stack and the rest level from replicas, made the sinks 420 um by 3 um, gave the boost amplifier 5 uA a side with 6 um by 4 um inputs and long loads, made the bias mirrors long and decoupled ``vbtail`` and ``vbncas`` with 20 pF. It cut the boost share from 571 e to 334 e at tt. The 80 um feedback device (509 e) and the bias lines (355 e) limited it at fast.

Attempt 2 narrowed the feedback device to 20 um, ran the sink replica at 15 uA, put the pMOS cascodes' wells on their sources and added the loop compensation. The feedback share at fast fell to 367 e, but the bias lines still gave 279 e at fast, because the common-mode sink current did not cancel.

Attempt 3 gave the input-side pMOS cascode its own boost device, took the cascodes to about 17 uA and the pair to 290 uA, and set the feedback replica to 1.9 nA at fast. The bias share at fast fell to 151 e. What limits it now is the pair (673 e at fast, 426 e of it 1/f), the sinks (383 e), the feedback device (356 e) and the boost amplifier (356 e). A pair twice as long lost more on capacitance than it gained on 1/f, the sinks' current follows the pair's, and the feedback current is held over 1.8 nA at 85 C. Most of the remaining levers cost supply current, and the channel draws 0.442 mW at tt against the 0.45 mW aimed for. ENC meets 1000 e at every corner and crossing (ss at 1.08 V and 85 C gives 992 e, ff at 1.08 V and 85 C 999.5 e), but the fast corner keeps 4 % margin, not the 10 % aimed for.

Attempt 4 was made because attempt 3 missed at a crossing. With ff transistors, wcs passives, 1.08 V and 85 C it gave 1036 e (``signoff sim build/crossings/crossings.toml noise --corner ff_wcs``, the configuration that ``make crossings`` writes), and 999.8 e with typical passives. The boost amplifier went to 10 uA a side with inputs and loads twice as wide (its share at ff and 85 C from 374 e to 272 e), the feedback device to 10 um by 4 um (356 e to 315 e, where 20 um by 2 um, 10 um by 1 um and 20 um by 4 um were tried), and the pair to 320 uA with the sinks at 175 uA (pair 706 e to 684 e). The nMOS boost loop then crossed at 61 MHz at slow with 12 degrees of margin (``signoff sim signoff/lonket.toml stability --corner slow``), so its compensation went from 0.15 pF and 51 kOhm to 0.37 pF and 21 kOhm, which gives 67 to 75 degrees at 19 to 36 MHz, above the main loop's crossover at every corner. The sink bias replica went from 15 uA to 10 uA to win back power, at about 1 e of ENC. A pair 0.4 um or 0.7 um long, instead of 0.5 um, gave more ENC at ff and 85 C, so the pair stays at its optimum. ENC is now 971 e at the worst crossing (ff, wcs passives, 1.08 V, 85 C), and power is 0.484 mW at tt (``signoff sim signoff/lonket.toml pulse --corner tt``), above the 0.45 mW aimed for and under the 0.5 mW limit.

Reset loop margin and rest level at two crossings
-------------------------------------------------
After ENC attempt 4 the crossings (``make crossings``) showed two misses. The reset loop had 52.2 degrees at ss transistors with bcs passives, 1.08 V and -20 C, because the bcs cmim shrank the 5.8 pF output capacitor and the loop crossed near the folding-node pole. The rest level was 0.354 V at ff transistors with wcs passives, 1.08 V and 85 C, because the rest generator's 53 kOhm rppd carries most of its voltage. The output capacitor became 7 pF with about 550 Ohm of rppd in series, whose zero near 40 MHz lifts the reset loop to 59.8 degrees or more at every corner and crossing, and the rest resistor became 49 kOhm, which puts the rest between 0.279 V and 0.342 V (``signoff sim signoff/lonket.toml stability`` and ``startup`` at each corner, and the same benches on ``build/crossings/crossings.toml`` at each crossing). Note that the lower rest takes 8 mV from the sinks at fast, which keep 17 mV over vdss, and the larger output capacitor raises the rise time to 44.5 ns at ss, 1.08 V and 85 C against the 50 ns limit.

Model charge read low from the hold current
-------------------------------------------
The first model fit held the test-charge generator's output with a voltage source and integrated its current over each step. That read the injection capacitance as 1.986 pF with a 3 fC bow over the codes, and the model's shaper peaks came out 0.7 % under the transistors' across the whole range. The output is now held by a 100 nF capacitor, whose voltage step gives the charge by conservation, and the fit reads 2.0018 pF, linear to within 0.002 fC (model bench at tt).

Model reset offset taken at the wrong edge rate
-----------------------------------------------
The fit's amplifier run first opened the reset switch through 1 kOhm with a 5 ns ramp and read an offset of 3.19 mV, while the kit buffers of the sequence open it in about 0.1 ns and leave 2.81 mV. The offset's shaper tail crosses the baseline window, so the model's code-7 peak was 4.8 % under the transistors' (limit 2 %). The fit now drives rst through the same kit buffer, and the worst error over the codes fell to 0.14 % (model bench at tt).

Model gain biased by the decay
------------------------------
The small and full steps were read 0.5 us and 0.3 us after their pulses, so the decay took 0.7 % off the small one (124.04 against 124.90 mV/pC). Each step is now traced back to its pulse along the fitted decay law, which the model follows as well, and the two gains agree within 0.2 %.

Shaper peak read high at a 50 ns time step
------------------------------------------
With the transient step limited to 50 ns, one strobe of the channel model at code 127 peaked 0.089 mV higher than the same strobe at 5 ns, which is 0.12 % (a deck of the model and the shaper with PWL sources on rst and inj). Gear integration of the CR-RC shaper reads high at that step. The logic bench, whose peak tolerance is 0.143 mV, limits its step to 20 ns, where the same strobe is 0.016 mV high and a 60 us cut of the bench runs about 10 % longer.

Loops unstable with a bare pad
------------------------------
With the detector replaced by a 0.3 pF pad, as at wafer test, the reset loop had 22 degrees at tt and the main loop 53 degrees (``signoff sim signoff/lonket.toml stability --corner tt --at cdet=0.3p``). Both loops were compensated by the load at ``out``, and most of that load was the input capacitance seen through Cf or the reset switch. A static port ``wafer`` now switches 10 pF of cap_cmim onto ``out`` through a 4 um by 0.13 um nMOS whose on-resistance gives the series zero. With it set, the bare pad gives 66 to 78 degrees on the reset loop and 73 to 85 degrees on the main loop at tt, slow and fast. The switch's source is on vss, so its resistance does not move with ``out``, and with ``wafer`` clear the capacitor floats behind the open switch. Readout without the compensation is stable from a 10 pF detector up (at 5 pF the reset loop had about 50 degrees at tt).

Nano-ampere sinks in triode at slow
-----------------------------------
The feedback follower's sink XMfbs had 24 mV across it at slow against a vdss of 95 mV, and the rest filter's sink XMfls 38 mV (``signoff sim signoff/lonket.toml stability --corner slow``). Each follower's Vsg was 0.28 V at ss and -20 C on an output resting at 0.31 V, while at ff and 85 C it was only 66 mV. The sink's current then grew with ``out`` during a pulse, from 1.7 nA at rest to about 2.9 nA at full scale, so the decay depended on amplitude. Widening the follower alone does not mend it. A device 20 times wider left 90 mV at slow, but its Vsg at fast fell to 5 mV, where the diode-connected replica no longer sets the feedback device's current and XMfb carries its own zero-Vgs leakage (4.6 nA with a 40 um device, against 2.8 nA before). The followers' n-wells now sit on their gate nodes, so each source is forward-biased by its own Vsg, which takes about 40 mV off Vsg at slow and little at fast. Together with 24 um wide followers and sinks of 0.5 um by 100 um, which carry 0.8 to 1.0 nA, the sinks keep 7 mV over vdss at slow and about 100 mV at tt. The feedback device then carries 1.0 to 1.1 nA at large signal at tt and slow and 2.6 nA at fast (pulse bench), against an input leakage of 0.07, 0.19 and 0.52 nA. The forward-biased junctions carry under a picoampere at 85 C.

Mirror's diode loop at 50 degrees
---------------------------------
Once the stability bench broke the mirror's diode loop at both gates, it crossed at 70 to 76 MHz with 50 to 54 degrees at tt, slow and fast, against the input-side cascode's node and its boost amplifier. A 0.3 pF cmim from ``mir`` to vdd brings it to 57 to 60 degrees on the 10 pF detector and 58 to 59 degrees on the bare pad. It takes about 3 degrees from the reset loop, which keeps 61 degrees at fast and 57 degrees at ss with bcs passives at -20 C.

Bias mirrors out of saturation at fast
--------------------------------------
With the saturation check extended to the bias generator, the fold replica's current source XMns had 21 mV less than vdss at fast, on the 0.18 V folding level. Its reference diode XMref and every copy on ``vbnref`` are now four times wider at the same length and ratio, which moves them toward weak inversion. XMns keeps 8 mV at fast. The sink replica's cascode XMsc cannot be saturated, because its drain sits at the sinks' Vgs (about 0.24 V at fast) and its source at the folding level, so XMsc and XMsn count as one diode and are left out of the check with the other diodes.

Gmin stepping failed in one mismatch sample
-------------------------------------------
Sample 9 at fast met a singular matrix on a ladder node in which dynamic and true gmin stepping both failed, and source stepping solved it. The stability bench took any failed gmin stepping as a broken run. It now follows each operating point's chain of homotopies and fails only where the last method does not complete.

Planted sink slip no longer reached ENC
---------------------------------------
The planted fault that dropped a digit from the feedback sink's length no longer applied to the new sink, and a ten times shorter sink carries only about three times the current. The fault now widens the sink ten times (0.5 um typed as 5 um), which takes the decay to 29 us at fast and 13 us at slow, under the 50 us of decay_us (``signoff sim`` of the pulse bench on a patched copy).

Reset-high point left to a transient operating point
----------------------------------------------------
In the first whole signoff run on the final netlists, slow sample 13 of saturation_samples_mv gave no figure: with rst high, dynamic gmin, true gmin and source stepping all failed, and ngspice fell back to a transient operating point, which the stability bench refuses. With XMfbr's well moved back to ``out`` on a copy of that deck the point solved, so the forward-biased follower wells are what Newton finds hard there. Iteration limits and more gmin or source steps did not help. A 10 TOhm shunt on every node (``.option rshunt=1e13`` in the stability deck), 0.1 pA at 1 V, solves it, and the nominal margins at slow came out the same to the printed digit (``signoff sim signoff/lonket.toml stability --corner slow``, all 30 samples).

Crossovers of the boost loops and the folding pole
--------------------------------------------------
Each boost loop crosses above the main loop in every state, though at fast with the bare pad only just. On the 10 pF detector the main loop crosses at 14.1 MHz at fast to 19.4 MHz at slow, the nMOS boost loop at 18.4 to 39.4 MHz, and both pMOS boost loops at 25 to 27 MHz, so the lowest boost crossover is 1.33 to 1.53 times the main one (boost_over_main). On the bare pad with ``wafer`` set the main loop crosses at 17.0 to 21.0 MHz and the ratio falls to 1.09 at fast and 1.26 to 1.27 elsewhere, and on 22 pF it is 2.08 to 2.40. The reset loop crosses at 24 to 34 MHz on 10 pF, above the nMOS boost loop at fast, and keeps 61 degrees there through the series zero of the output capacitor. The folding node carries about 1.3 pF against the output cascode's gm of 0.44 mS at fast and 0.52 mS at slow (stability bench's operating point), which puts the folding pole near 54 to 63 MHz. All crossovers are from ``signoff sim signoff/lonket.toml stability`` at tt, slow and fast in each state.

ENC margin at the hot crossing with wcs passives
------------------------------------------------
enc_margin_e holds 950 e at tt, slow and fast, so that up to 0.5 pF of drawn input wiring leaves enc_e met. At the crossing of ff transistors with wcs passives at 1.08 V and 85 C it is still missed. Each figure below is ``enc_e`` from ``signoff sim`` of the noise bench on the crossings configuration, with the feedback device's large-signal current from the pulse bench at ff, 1.08 V and 85 C, where the input leaks 0.50 nA.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - ENC at ff, wcs, 1.08 V, 85 C
     - Feedback current at ff, 85 C
   * - before
     - signed-off channel
     - 970 e
     - about 2.8 nA
   * - 1
     - follower wells on their gates, 24 um followers, 0.5 um by 100 um sinks (kept)
     - 961 e
     - 2.5 nA
   * - 2
     - feedback device 12 um, half its replica
     - 942.5 e
     - 1.40 nA
   * - 3
     - feedback device 18 um, three quarters of its replica
     - 952.2 e
     - 1.87 nA

At 85 C on ff transistors the feedback device's share is its own shot noise, about 4qI, and its current is set by its zero-Vgs leakage more than by the replica, so only a narrower feedback device lowers it. Attempt 2 meets 950 e but carries only 2.8 times the input's leakage at ff and 85 C, against the three times that the rest level needs, and moves the rest at ff and -20 C down by 8 mV. Attempt 3 keeps the three times (3.7) but misses by 2 e. The other shares there (the pair 721 e at its capacitance optimum, the sinks 406 e at the gm/ID that the headroom at 85 C needs, and the boost amplifier 288 e) cost supply current, of which 12 uA is left under the 0.5 mW limit. The design keeps attempt 1, which also keeps the pile-up rate highest, and the crossing figure stands in ``signoff/pending``.

Tail source at vdss at the hot crossings
----------------------------------------
The first crossings run of the final amplifier held the stability bench's 30 samples at each crossing too, and at ff transistors, 1.08 V and 85 C the tail bias source xbias.XMtn fell under vdss in 9 of 30 samples (1.2 mV over it without mismatch). Its drain sat at the reference diode's own Vgs, because the cascode diode XMrefc matched the cascode XMtc. XMrefc is now half as wide, which lifts the cascode's gate and gives XMtn 65 mV at the hot crossings. Saturated, XMtn carried 3 % more and the rest level at ff with wcs passives rose to 0.350 V, so XMtn is 63 um wide against XMref's 64 um. The rest there is then 0.344 V (startup bench) and the supply power at tt 0.487 mW (pulse bench).

Crossings of the final amplifier
--------------------------------
``make crossings`` on the final amplifier, with the hot 1.08 V crossings with wcs passives added, meets every loop row in every detector state at seven of the eight crossings, with the mirror's diode loop lowest (56.2 degrees at ff, 1.08 V, -20 C). Four cases miss, and ``signoff/pending`` lists each. At ss with bcs passives at -20 C the output rests at 0.280 V and the nano-ampere sinks sit 18.4 mV under vdss, so the stability bench gives no figure there. At ss with wcs passives at 85 C the rest level is 0.352 V against the 0.35 V of startup_rest_v, 2.5 mV of it from saturating the tail source. The two pull the rest level in opposite directions, and the slow corner's sinks keep only 1.3 mV over 30 samples, so neither was moved. At ss, 1.08 V and 85 C XMsa falls 0.9 mV under vdss in one mismatch sample. ENC is 958.9 e at ff with wcs passives (961 e before the tail source change), over the 950 e margin and under the 1000 e limit.

Overload held the output at the supply
--------------------------------------
15.9 pC (ten times full scale) in 5 ns took ``out`` to the supply at tt, slow and fast, and a 1.59 pC event 50 us later peaked at 0.14 mV at the shaper against 72.8 mV at tt. The input fell below -0.5 V at the pulse's edge and ``gp`` to 0 V. The cause is the feedback device, which removes the excess at its large-signal current of 1 to 3 nA, so nothing shorter than a millisecond brings the output back (a copy of the pulse bench with the overload added and ``rst`` held open). A comparator on ``out`` now raises ``ovl`` above 13/16 of vref, and the sequencer answers in readout with the closing reset, which dumps the charge within a few hundred nanoseconds. The same event then peaks within +0.27 % at tt, +0.21 % at slow and +0.09 % at fast of its peak before the overload (``signoff sim signoff/lonket.toml overload``).

Boost clamps on vbtail loaded gp and gpa
----------------------------------------
The first clamps for ``gp`` and ``gpa`` were nMOS followers from vdd with their gates on vbtail, which sits 0.13 to 0.33 V above the two nodes' rest. At 0.5 um by 2 um they carried 12 to 85 nA at rest, and their transconductance took the gpa boost loop's DC gain at slow from 34.5 dB to 24.8 dB, under its 30 dB floor, so the stability bench gave no figure there (``signoff sim signoff/lonket.toml stability --corner slow``). Each clamp is now gated by the other amplifier's output. ``gp`` and ``gpa`` rest at one level, so each clamp sits at zero Vgs and leaks 5 pA at slow to 3 nA at fast, and the DC gains at slow are 34.8 and 34.5 dB, as without clamps (same run). Under 15.9 pC ``gpa`` stays near its rest while ``out`` is at the supply, which holds ``gp`` at 0.105 V at tt and 0.45 V at fast, where it fell to 0 V before. At slow ``gp`` rests at 0.19 V and still reaches 0 V, and the recovery there is the best of the three corners (a copy of the pulse bench with the overload and a 2 us reset).

Idle feedback copies leaked into the input
------------------------------------------
The first cut of the feedback rate held each idle copy's gate and n-well at vdd. At fast the seven idle copies then put 1.51 nA into ``in`` at rest (216 pA a copy), against the input pair's own 0.52 nA. Copy 0 carried it all back to ``out``, so the output rested 28 mV under ``in`` (0.304 V against 0.323 V without the copies) and the output cascode XMcb fell 8.4 mV under vdss (``signoff sim signoff/lonket.toml stability --corner fast``, per-copy currents from its hold sources). A deck of one idle device at ff, 1.32 V, 85 C, with ``out`` at the level of ``in`` (rest) and 0.2 V above it (full scale), split the current into the drain junction, reverse-biased by the well at vdd (144 pA), and gate tunnelling through the drain overlap (81 pA at 1.02 V).

.. list-table::
   :header-rows: 1

   * - Idle gate
     - Idle well
     - Into ``in`` at rest
     - At full scale
   * - vdd
     - vdd
     - 217 pA
     - 217 pA
   * - vdd
     - ``out``
     - 68 pA
     - 113 pA
   * - vdd
     - 0.32 V (vbncas at fast)
     - 74 pA
     - 74 pA
   * - 0.7 V
     - 0.7 V
     - 78 pA
     - 79 pA
   * - 0.5 V
     - 0.5 V
     - 41 pA
     - 929 pA

A gate under about ``out`` plus 0.3 V conducts at full scale, as the last row shows, and no bias line of the amplifier sits that high at 1.08 V, so the gate stays at vdd. Each copy's device has a well of its own, which XMfba puts on the gate while the copy is active. The follower keeps its well on its gate, because its drain sits at vdd when idle.

The second cut put the idle well on ``out`` through a pMOS switch. The leakage fell to 71 pA a copy at fast, but the gain fell by 1.3 % at tt, to 123.0 mV/pC against 124.7 mV/pC with the idle copies left out or with their wells at vdd (a 0.9 us pulse deck at tt on copies of the netlist), and sequence_slope_mv fell to 0.5678 to 0.5709 mV a code, under its band at every corner (``signoff sim`` of the sequence bench at 1.08 V). A well that follows ``out`` puts the device's drain junction and overlaps, about 13 fF a copy, across Cf. A 0.3 pF cmim on each idle well did not mend it while the well still followed ``out`` at DC (123.1 mV/pC, rate bench at tt), and the same cap behind a switch left the benches' operating point at tt to a transient operating point. The idle well now sits on vbncas, a still line that rests within 10 mV of ``in`` when hot (0.32 V at fast, 0.34 V at ff with wcs passives), through a transmission gate (XMfbb, XMfbp) that holds it at every corner. The gain is back at 124.6, 113.3 and 138.1 mV/pC at tt, slow and fast. At fast the seven idle copies put 0.51 nA into ``in`` (73 pA a copy), out rests at 0.315 V and XMcb keeps 2.5 mV. At slow they put 0.011 nA into ``in`` (stability bench, ``idle_in_na``).

Note that an overload that takes ``out`` more than about 0.5 V over vbncas forward-biases each idle device's source junction into its well, so the idle copies then draw current from ``out`` into vbncas and, as lateral pnp devices, inject up to about 0.4 uA into ``in`` (the same one-device deck with ``out`` at 1.32 V). Within the output's range the junction stays under 0.25 V and draws under 1 nA a copy.

Feedback rate
-------------
Rate 3 switches in eight copies of the feedback device, each with its follower and its sink at the density of rate 0, so the follower's Vsg and the sink's headroom are those of rate 0. The rate bench (``signoff sim signoff/lonket.toml rate --corner CORNER``) runs the four settings in one run. Each setting's decay is read as the pulse bench reads it, over 20 us divided by the copies, and its average current is the DC anode current that lifts ``out`` by the full-scale step measured at rate 0 at that corner. ENC is from the noise bench at rate 0 and with ``--at rate=3``.

.. list-table::
   :header-rows: 1

   * - Rate
     - Corner
     - Decay after 0.1 pC
     - Decay after 1.59 pC
     - Average current
     - Full-scale events
     - ENC
   * - 0
     - tt / slow / fast
     - 255 / 228 / 114 us
     - 1338 / 1341 / 556 us
     - 1.07 / 1.10 / 2.73 nA
     - 674 / 695 / 1719 a second
     - 791 / 737 / 904 e
   * - 1
     - tt / slow / fast
     - 145 / 117 / 72 us
     - 693 / 654 / 336 us
     - 1.86 / 2.13 / 4.36 nA
     - 1168 / 1337 / 2743 a second
     -
   * - 2
     - tt / slow / fast
     - 75 / 58 / 41 us
     - 270 / 259 / 162 us
     - 3.44 / 4.16 / 7.62 nA
     - 2163 / 2619 / 4795 a second
     -
   * - 3
     - tt / slow / fast
     - 38 / 28 / 22 us
     - 106 / 104 / 72 us
     - 6.58 / 8.24 / 14.1 nA
     - 4139 / 5183 / 8897 a second
     - 912 / 902 / 1078 e

The feedback current that rate3_feedback_ratio holds is the devices' own channel current at that point, summed over all eight copies: 8.02, 7.98 and 8.07 times that of rate 0 at tt, slow and fast. The average current grows less, by 6.1, 7.5 and 5.2 times, because the leakage into ``in`` (the input pair's and the idle copies') counts toward the average current at every rate, and most at fast. The decay after a full-scale event is longer than after a small one, because a full step drives each device into saturation, where it discharges Cf at its constant current. Rate 3 shortens the small-signal decay 6.8 times at tt, 8.2 times at slow and 5.3 times at fast, where the leakage that copy 0 carries at rate 0 also lowers its resistance.

At rate 3 the output rests nearer ``in`` than at rate 0, because eight copies carry the input leakage back with less offset: 0.316 V against 0.309 V at tt, 0.330 V against 0.314 V at fast.

At the crossing of ff transistors with wcs passives, 1.08 V and 85 C, every specification row holds at rate 0 with the idle copies in the netlist: ENC 970.6 e, decay 132.8 us, gain 113.0 mV/pC, rise 38.3 ns, every loop 60.6 degrees or more, and the rest 0.341 V, with 0.30 nA from the idle copies into ``in`` (``signoff sim`` of the noise, pulse, start-up and stability benches on ``build/crossings/crossings.toml`` at ff_wcs). At rate 3 the rest there was 0.351 V, over startup_rest_v's 0.35 V (rate bench at that crossing). With the flat rest level from the divider it is 0.347 V (``signoff sim build/crossings/crossings.toml rate --corner ff_wcs``, with XMnc at 9.6 um, whose width does not reach the rest), so the row left ``signoff/pending``.

A rate change while biased (``make rate-change``, tt) moves ``out`` by 9.4 fC of input charge when the copies switch in, and by 74 fC, about 10.6 fC a copy, when they switch out, as the pull-ups take the gates to vdd within 2 us. A newly active copy's gate falls from vdd at its sink's current and reaches its level in 63 us, and ``out`` settles within 1 mV of its new rest, 7.4 mV higher at rate 3, after 46 us. After switching out it settles within 1 mV after 115 us, at the decay of rate 0.

Output cascode under vdss at fast in mismatch samples
-----------------------------------------------------
The leakage of the idle feedback copies lowers the output's rest at fast, where copy 0 carries it back to ``out``, and the boosted output cascode XMcb loses the margin it had (12 mV without mismatch before the rate). saturation_samples_mv is missed at fast. Each figure below is XMcb's Vds less vdss at the rest point at fast, from ``signoff sim signoff/lonket.toml stability --corner fast`` (without mismatch) and the same run with its 30 samples.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Idle device
     - Idle current into ``in``
     - XMcb, no mismatch
     - XMcb, worst of 30 samples
   * - 1
     - gate and well at vdd
     - 1.51 nA
     - -8.4 mV
     - not run
   * - 2
     - gate at vdd, well on ``out``
     - 0.50 nA
     - +2.8 mV
     - not run, the gain fell 1.3 %
   * - 3
     - gate at vdd, well on vbncas (kept)
     - 0.51 nA
     - +2.5 mV
     - -3.8 mV, 5 samples under vdss

What is left into ``in`` is gate tunnelling through the drain overlap, set by the idle gate's 1 V over ``in``. A gate on vbtail, about 0.9 V at fast, would about halve it and leave XMcb about 5 mV more by the offset that copy 0 carries, but it sits only 0.04 V over the top of the output's range at slow and loads vbtail at every rate change, so it was not taken. A higher rest level at fast, which the flat rest level of the rest generator gives, restores the margin, and the row stands in ``signoff/pending`` until then.

Flat rest level from a divider on vref
--------------------------------------
The rest generator's two Vgs terms and rppd spread the output's rest over 72 mV of the corners and crossings (0.280 V at ss, bcs, -20 C to 0.352 V at ss, wcs, 85 C), so the nano-ampere sinks fell under vdss at the cold end while the rest left the startup_rest_v band at the hot end. ``vraw`` now comes from a string of 40 identical rppd units (2 um by 3.6 um, about 500 Ohm each) on vref, tapped at 17 units (0.340 V), and the output rests at 0.3404 to 0.3410 V at tt, slow, fast and the eight crossings at the stability bench's operating point (``signoff sim build/crossings/crossings.toml stability --samples 0 --corner CORNER``). The string carries 40 uA from vref and drives ``vraw`` through about 4.9 kOhm, which settles four 80 pF filters within the start-up delay. A second tap at 33 units gives ``vovl`` (0.660 V), and each unit moves a tap by 20 mV. The comparator's own first divider gave 0.650 V, and the tap sits one unit higher, because the flat rest lifts the full-scale output by about 24 mV.

Folding level from the same divider
-----------------------------------
The nMOS cascode bias followed ``va``, which went with the rest generator. The replica diode XMnc now stands on a tap at 9 units (0.180 V), and XMns takes its 2.5 uA back out of the tap, so the taps do not move with the bias current. With XMnc at the density of XMca the folding nodes sat 8 mV higher than the tap, and the output cascode kept only 7.7 mV at fast, against 36 mV for the sink. XMca's drain sits near vdd, and its threshold falls with that drain voltage. XMnc 11 um wide overshot (the sink at ss, 1.08 V, 85 C 8.7 mV), and 9.6 um balances the two: without mismatch the output cascode keeps 16.4 mV at fast and the sink 16.3 mV at ss, 1.08 V, 85 C (stability bench at each corner). The folding level costs no noise: enc_e is 782.6, 729.8 and 885.9 e at tt, slow and fast, against 785.6, 733.2 and 888.6 e before (noise bench).

Lower sink vdss tried for the output stack
------------------------------------------
The output stack aims for 20 mV over vdss in the worst of 30 samples. Sinks of 700 um (20 um fingers, the replica XMsn at 40 um) in place of 490 um left 21.8 mV on the output cascode at fast and 22 mV on the sink at ss, 1.08 V, 85 C without mismatch, but XMsc fell further into triode, the cascodes carried 24.6 uA instead of 21.2 uA at fast, the mirror's XMpb lost 9 mV there, and enc_e rose to 789.0, 735.0 and 897.2 e at tt, slow and fast (stability and noise benches). The sinks stay at 490 um. The stack's least margin at slow is XMpcb at the full-scale point, 13.4 mV, because the raised rest takes 34 mV from it, and the folding level cannot move that.

Operating point lost through the start-up loop
----------------------------------------------
The first start-up logic counted its delay with a 50 nA copy on ``vbtail`` and boosted ``vbtail`` while ``startup`` was high. At slow and at ss with bcs passives the stability bench's operating point then failed through every homotopy and fell back to a transient operating point, with ``startup`` left high (``signoff sim build/crossings/crossings.toml stability --samples 0 --corner slow``). With ``startup`` held by a source, or with the boost switches held off, it solved. The detector's pull-up now comes from ``vbnref`` through its own small mirror, the delay's sink copies XMod on ``vbnano``, and rst_n, not ``startup``, stops the boost. The detector's gate first sat on the ``vovl`` tap, which the filter switches load through ``vraw``, and the full-scale point at slow failed again until the gate moved to vref itself.

The reset-high point at ss with bcs passives at -20 C still failed in all four detector states. It solved with the divider's rppd units replaced by ideal resistors, or with both start-up switches held off, so the rppd units' nodes are what Newton finds hard there. A 100 GOhm shunt on every node of the stability deck, in place of 10 TOhm, solves every operating point at tt, slow, fast and the eight crossings in every detector state (``signoff sim build/crossings/crossings.toml stability --samples 0``). The channel's own spice options carry a 10 TOhm shunt, which a readout operating point of four channels at fast needed (``signoff sim signoff/lonket.toml startup_quad --corner fast``).

vref detector threshold
-----------------------
A 1 um by 2 um detector device on ``vovl`` tripped at vref of 0.10 V at fast and 0.31 V at slow, which would miss most dips. With its gate on vref, a 0.15 um by 20 um device against a pull-up of five times XMvd trips at 0.45 to 0.59 V of vref at tt, slow, fast and five crossings, the highest at ss, 1.08 V, 85 C (a DC sweep of vref on lonket_bias alone). A dip that stays above the trip point is not caught, and it pulls ``vrest`` down quickly while the pseudo-resistor brings it back over milliseconds.

Start-up of one and four channels
---------------------------------
``startup`` is high while rst_n is low or vref is under the detector's trip point, and for a delay after both, while a 50 nA copy of the nano-ampere bias discharges 2 pF. It closes each channel's filter switch XMsw and a copy of the reset switch across Cf (XMsrst). Four channels hang about 340 pF on ``vbtail``, so while rst_n is low a second diode at the density of XMtp takes 15 uA more, and ``vbtail`` settles within about 10 us. The table gives the time at which ``startup`` falls, from the start of the supply ramp (startup and startup_quad benches, vref ramped with the supply and rst_n released at 20 us).

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - slow
     - fast
   * - One channel
     - 24.2 us
     - 28.6 us
     - 20.0 us
   * - Four channels
     - 30.8 us
     - 39.3 us
     - 20.8 us
   * - One channel, vref 100 us late
     - 123.3 us
     - 125.6 us
     - 119.3 us
   * - One channel, vref lost at 150 us and back at 180 us
     - 193.3 us
     - 195.6 us
     - 189.3 us

At the release of four channels every shared line is within 0.15 mV of its final level at tt and slow, and within 2.0 mV at fast, where rst_n sets the release. Every rest level of the start-up rows reads 0.3403 to 0.3419 V (startup and startup_quad benches at tt, slow and fast).

With both reset switches closed the reset loop keeps 61.8 to 63.6 degrees on 10 pF, 71.5 to 72.8 on 22 pF and 66.6 to 75.4 on the bare pad with ``wafer`` set, at tt, slow and fast (stability bench on a copy with XMsrst's gate on ``rst``). With XMsrst alone the loop is that of reset_pm_deg, since the two switches are equal.

Rest filter capacitance
-----------------------
Each channel's filter capacitor was traded against its area and ENC (noise bench at tt and fast, the filter's devices in the group ``rest``).

.. list-table::
   :header-rows: 1

   * - XCfl
     - Area
     - Filter share at tt
     - enc_e at tt
     - Filter share at fast
     - enc_e at fast
   * - 40 pF
     - 0.027 mm2
     - 102.0 e
     - 791.2 e
     - 159.9 e
     - 902.9 e
   * - 60 pF
     - 0.040 mm2
     - 68.7 e
     - 784.9 e
     - 107.7 e
     - 890.6 e
   * - 80 pF
     - 0.053 mm2
     - 51.5 e
     - 782.6 e
     - 80.8 e
     - 885.9 e
   * - 120 pF
     - 0.080 mm2
     - 34.4 e
     - 780.9 e
     - 53.9 e
     - 882.5 e

The share falls as one over the capacitance, while above 80 pF the total gains under 4 e for half again the area. The filter stays at 80 pF.

Output stack aim
----------------
The output stack aims for 20 mV over vdss in the worst of 30 samples at tt, slow and fast. Each attempt below was run by ``signoff sim`` of the stability bench, without mismatch unless a sample count is given.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Output stack at slow
     - Output stack at fast
     - Cost
   * - 1, XMnc 9.6 um (kept)
     - 13.2 mV, 9.8 mV over 30 samples
     - 16.5 mV, 10.5 mV over 30 samples
     - none
   * - 2, XMnc 11 um, folding level lower
     - 13.4 mV
     - 22.9 mV (XMcb), XMsa 19.0 mV
     - XMsa 8.7 mV at ss, 1.08 V, 85 C
   * - 3, sinks 700 um
     - 13.2 mV
     - 21.8 mV
     - enc_e 897.2 e at fast, 21 uA more in the cascodes

At slow the stack's least margin is XMpcb at the full-scale point, which the folding level and the sinks cannot move. The saturation row's 5 mV holds in every attempt.

Crossings of the flat rest
--------------------------
``python -m lonket.crossings --corner ss_bcs --corner ss_wcs --corner ss_hot --corner tt_hot --corner ff_hot --corner ff_wcs --bench stability --bench startup --workers 2`` (40 minutes) meets every row of both benches at the six crossings. The stability bench gives its figures at ss with bcs passives at -20 C, where the nano-ampere sinks keep 40.7 mV without mismatch. The rest level is 0.3403 to 0.3420 V in every start-up case. The worst of 30 samples is 9.2 mV at ss, 1.08 V, 85 C (XMsa), 10.0 mV at ss with bcs passives and 11.7 to 12.2 mV at the other hot crossings. The lowest margins of the loops are the reset and mirror loops at ss with bcs passives (57.2 degrees each).

At tt, slow and fast the 30 samples keep 22.6, 9.8 and 10.5 mV, and the reset switch measures 80.6 Ohm at slow (65.2 Ohm before), because the switch's source now sits 34 mV higher (``signoff sim signoff/lonket.toml stability --corner tt,slow,fast``).

Full-scale point left to a transient operating point at slow
------------------------------------------------------------
Once the feedback copies, the comparator and the second reset switch were in the amplifier, the stability bench's op at the full-scale point, solved from a zero guess, failed dynamic gmin, true gmin and source stepping at slow, and ngspice's transient fallback left ``out`` at ``in`` (0.341 V against 0.522 V), which the bench refused. A smaller shunt on every node (20 GOhm) moved the failure to other runs: at slow without wafer, at slow with wafer set on 10 pF and in 19 of 30 samples at slow. The full-scale point is now the last point of a DC sweep of one source under the active copies' drains, from the rest point to the measured step in eight increments, each solved from the last; it reaches the same point as an op that converges (``out`` within 0.1 uV and every device's Vds within 0.1 uV at slow), and the bench checks that the sweep ended at the step. With it, every run of ``signoff sim signoff/lonket.toml stability --corner tt,slow,fast`` with its samples gives its figures at the 100 GOhm shunt.

Stability bench time
--------------------
Every op and ac run of the stability bench solved its operating point from a zero guess, where the test-charge generator's ladder leaves the matrix singular, so dynamic gmin stepping took about 1.6 s of each point and 22 s of a sample's 32 s at tt. A first ngspice run now solves the rest point and writes its node voltages (``wrnodev``), and the bench's run starts every point from them as nodesets. A sample at tt took 2.9 s in place of 31 s, with every device's Vds within 2 uV and each loop's gain within 0.004 % of the run without nodesets. Mismatch samples sweep each loop at 2 points a decade, which keeps the DC gain at 10 mHz and finds each crossing, and print no margin. The pulse of the step measurement moved from 1 us to 0.2 us. The stability bench with its 90 samples at tt, slow and fast took 1 min 37 s on six cores, against 7 min 26 s on eight before.

Sequence bench time steps
-------------------------
The sequence bench took about 400 s a run, 70,400 time points over 297 us. The tester clock drove the bridge through 50 Ohm and 0.5 pF with 3 ns edges, and after each of its four corners a period the step fell to about 10 ps while the 25 ps RC settled: 115 of the 120 steps of a clock period. A sine clock behind the same RC held the step near 10 ns; straight into the bridge it left the step at 50 ns, but the bridge then read the crossing up to one step late, and the two strobes of a code differed by up to 25 uV (3.7824 and 3.8069 mV at code 7). A clock made by the digital oscillator model stopped the run with a time reversal in the Icarus shim. The clock now drives the bridge straight with 20 ns ramps, which hold the step at 2 ns where the bridge reads the crossing: 31,600 points, about 230 s a run at tt, the two strobes of a code within 5 uV and the slope 0.5726 mV a code against 0.57268 before (``signoff sim signoff/lonket.toml sequence --corner tt``). The overload bench and the model bench's comparison take the same clock; the logic bench keeps its 3 ns edges, whose timing its rules read.

Rate bench past the copies' sinks at slow
-----------------------------------------
The rate bench sweeps a DC anode current up to 10 nA a copy and reads the largest that keeps ``out`` in its range. Past the copies' sinks the loop has no operating point near the last one, and at slow ngspice's transient fallback gave points with ``out`` low again, so at rate 2 the bench read 7.05 nA while the copies carried 1.43 nA at that point. A sweep in segments of 0.5 nA a copy that stops once ``out`` passes its range read 4.21 nA (the copies 4.14 nA), but each segment solves its first point from scratch, and the bench took about three times as long at tt, so it was not kept. A current source whose compliance falls smoothly as ``in`` nears ground still met the fallback. The rows read rate 3 against rate 0, whose sweeps keep their points at every corner (at slow 8.32 nA against the copies' 8.25 nA at rate 3); in the last clean-clone run, with XMnc at 10.4 um, the slow sweep at rate 2 still fell back past the sinks but read 4.21 nA with the copies at 4.14 nA, which the datasheet quotes beside this note.

Output cascode at fast against the sink at the hot crossing
-----------------------------------------------------------
With the seven idle copies' leakage the output rests at 0.332 V at fast, 8 mV under ``vraw``, and the boosted output cascode XMcb kept 8.3 mV over vdss without mismatch and 1.6 mV in the worst of 30 samples, under saturation_samples_mv's 5 mV in 7 of them. The folding level trades XMcb at fast against the folding sink XMsa at ss, 1.08 V, 85 C. Each figure is the worst of 30 samples from ``signoff sim signoff/lonket.toml stability --corner fast,slow`` and ``signoff sim build/crossings/crossings.toml stability --corner ss_hot``, with only XMnc's width changed.

.. list-table::
   :header-rows: 1

   * - XMnc
     - fast (XMcb)
     - slow
     - ss, 1.08 V, 85 C (XMsa)
   * - 9.6 um
     - 1.6 mV, 7 samples under 5 mV
     - 17.7 mV
     - 9.0 mV
   * - 10.4 um (kept)
     - 5.5 mV
     - 17.7 mV
     - 4.6 mV, 1 sample under 5 mV
   * - 11 um
     - 8.3 mV
     - 17.7 mV
     - no figure: a device under vdss in 2 samples

Interpolated, the two ends meet at about 5.1 mV near 10.3 um, so the folding level alone cannot give both 5 mV with room. 10.4 um meets the row at tt, slow and fast (22.9 mV at tt) and leaves the crossing's one sample in ``signoff/pending``.

pMOS output cascode at full scale at ss with bcs passives
---------------------------------------------------------
With the stability bench's full-scale point at the step measured at each corner, ss transistors with bcs passives at 1.08 V and -20 C put ``out`` 0.21 V above its 0.341 V rest, and the pMOS output cascode XMpcb falls 7.4 mV under vdss there (Vds 0.105 V), so the bench gives no figure at that crossing (``make crossings``, ``records/crossings.md``). ``xb`` sits one Vsg of XMbp below vdd. XMbp and XMbpa at 120 um in place of 80 um raised ``xb`` and left XMpcb 4.0 mV over vdss there, but the mirror's diode loop fell to 54.1 degrees at fast on the bare pad with ``wafer`` set and 55.2 degrees on 10 pF (``signoff sim signoff/lonket.toml stability --corner fast``), so they stay at 80 um and the crossing stands in ``signoff/pending``.

Operating points lost at slow after the folding level moved
-----------------------------------------------------------
With XMnc at 10.4 um the clean-clone CI run met every row at tt, slow and fast but two benches lost an operating point at slow. The model bench's rate-0 amplifier run at 10 TOhm failed gmin and source stepping, and ngspice's transient fallback started it with ``out`` at 0.3398 V against 0.3421 V and ``vraw`` unsettled, so the fit read a charge gain of 0.005 mV/pC at 0.1 pC and model_peak_error_pct 4.75 %. The model bench now refuses a transient fallback: it runs such a deck again with a 1 TOhm shunt, where gmin stepping solves that point (``out`` 0.3423 V), then with 100 GOhm, and fails if each falls back. A shunt for every deck was no cure, because the DAC levels then fell back at 1 TOhm at slow where they solve at 10 TOhm. In one stability sample at slow the rest point from a zero guess failed at 100 GOhm, and 200 GOhm, 1 TOhm and 50 GOhm each solved it; since that point only starts the bench's points, the first run now tries those shunts in turn, and the bench's own points stay at 100 GOhm.

A second attempt on the pMOS output cascode at ss with bcs passives halved the current of XMbp and XMbpa (XMbpl and XMbpla 16 um) in place of widening them. It left XMpcb 12.0 mV over vdss at the full-scale point there and kept every loop at 57 degrees or more at tt, slow, fast and that crossing, but the mirror's XMpb fell to 4.0 mV over vdss at fast without mismatch and under vdss in 6 of 30 samples (``signoff sim signoff/lonket.toml stability --corner fast,slow,tt``), so XMbpl stays at 32 um.
