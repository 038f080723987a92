Design review
=============

The plan, the first transistor landing, the revised plan, the signed-off channel and the plan's steps beyond the specification were each reviewed against the specification. The signed-off channel was also run as a user would run it, and its checks were run against planted slips. Every finding below is stated as a failing case (the condition, the figure and the limit), with its severity, its fix or the reason for none, and the test or run that covers it. No limit was eased. Where the covering row or part is not built yet, it stands in ``signoff/pending``. Findings that the drawn amplifier and bias or the four-channel tile cover say so.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the feedback pMOS gate fixed, residual_pct over codes 7 to 127 is 2 to 4 % with the n-well on ``out`` and 10 to 15 % with it on vdd (limit 1 %), and gain_corners at slow is about 102 mV/pC (limit 106.25 mV/pC).
     - serious
     - n-well on ``out``, gate driven from ``out`` by a follower that carries the replica current
     - residual_pct, decay_us
   * - R2
     - With a vrest filter of 2 to 10 ms, startup_rest_v at the 120 us read is 4 to 246 mV at every corner (limit 0.25 to 0.35 V).
     - serious
     - rst_n shorts the filter resistor, and rst is held 40 cycles after rst_n rises
     - startup_rest_v, with vrest printed at the release
   * - R3
     - Test falls during a reset phase at code 127. Up to 1.59 pC is injected as a false event, and a finished run leaves ``out`` at 0.495 V, so a full-scale pulse within 0.8 ms peaks above 0.6 V, outside the mirror's headroom at slow, 1.08 V.
     - serious
     - every exit, the normal end included, goes through a closing reset with inj high under rst
     - ``tests/test_sequencer.py`` and logic_failures (``doc/logic.rst``)
   * - R4
     - enc_e at fast, 85 C, with the plan's budget counted consistently is 997 to 1180 e (limit 1000 e).
     - serious
     - one 15 pF input node, the pair in weak inversion near its capacitance optimum, every 1/f line budgeted
     - enc_e with the group shares printed, met at every corner and crossing since L1 was fixed
   * - R5
     - dac_dnl_lsb over 30 samples at 1.08 V with 0.13 % units is 0.50 LSB at 3 sigma (limit 0.5 LSB), and all 30 samples at three corners pass only 77 % of the time.
     - serious
     - identical rppd units of 0.10 % sigma or less, 2R as two units in series, equal switches, reference impedance under 0.3 % of R
     - dac_dnl_lsb, dac_inl_lsb
   * - R6
     - At 1.59 pC the input side draws 166 uA against its 145 uA sink for about 8 ns and the nMOS boost amplifier runs into its rail, which the 45 uA slew budget of rise_ns (limit 50 ns) did not include.
     - minor
     - source-follower clamp on the nMOS boost amplifier's output
     - rise_ns, overshoot_pct printed by the pulse bench
   * - R7
     - residual_pct and dac_inl_lsb are judged on the schematic DAC only.
     - minor
     - layout key of lonket_testcharge in ``signoff/lonket.toml`` once it is drawn
     - residual_pct and dac_inl_lsb, run on the extracted lonket_testcharge through its layout key
   * - R8
     - 10 us after the reset opens, the shaper's response to the reset step is 0.045 % of the step, not 0.02 %. That is under 15 uV at the next peak against 1.9 mV for 1 % of the span.
     - minor
     - figure corrected, 20 cycles kept
     - residual_pct
   * - R9
     - decay_us is smallest at -20 C (about 75 us against the 50 us floor), not at the fast corner, because the replica-biased feedback device follows UT.
     - minor
     - decay floor checked at every corner, feedback noise taken at 85 C
     - decay_us, enc_e
   * - R10
     - dac_dnl_stretch_lsb with 0.13 % on every element has a 3 sigma of 0.29 LSB at the 63-to-64 step (limit 0.25 LSB) and passes 64 % of the time.
     - minor
     - merged into R5
     - dac_dnl_stretch_lsb
   * - S1
     - startup_rest_v read 100 us after the release while vrest still settles on a millisecond time constant can sit inside 0.25 to 0.35 V while the settled level does not.
     - serious
     - the start-up bench also solves the readout operating point and reports the worse of the two levels
     - startup_rest_v

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - enc_e is 1140 e at tt, 1135 e at slow and 1226 e at fast (limit 1000 e). At tt the input pair gives 678 e, the boost amplifiers 571 e, the folding sinks 465 e, the mirror 377 e, the feedback device 302 e and the bias 251 e.
     - serious
     - amplifier redesign from the measured levers (boost amplifiers' input noise, longer sinks, mirror degeneration, more filter capacitance, filtered sink bias) together with L2, L3 and L5
     - enc_e at every corner with the shares printed, and the crossing runs in ``records/crossings.md`` (1353 e at ff, wcs passives, 1.08 V, 85 C before the redesign)
   * - L2
     - At fast (ff, 1.32 V, 85 C) the boosted nMOS output cascode has 33 mV across it and its gds (0.98 mS) exceeds its gm (0.70 mS). The main loop's DC gain falls from 71 dB to 44.5 dB and the nMOS boost loop's to 12.6 dB, and ff at 1.08 V, 85 C is as bad. The cascode must be saturated (Vds at or above vdss).
     - serious
     - cascode gate from a replica of the output-side sink and cascode, sinks near gm/ID 15, rest level near 0.33 V
     - saturation checks and DC loop gains of the stability bench, crossings ff_hot and ff_wcs
   * - L3
     - At slow (ss, 1.08 V, -20 C) the pMOS boost amplifier's output sits at 0.093 V with its load in triode, the boost loop's DC gain is 18.7 dB against 32.7 dB at tt, and the output-side sink has no saturation margin at full scale.
     - serious
     - boost amplifier reference from a replica
     - saturation checks and DC loop gains of the stability bench at slow and at the crossings
   * - L4
     - At fast the stability bench passed boost_n_pm_deg at 101.8 degrees and phase_margin_deg at 83.4 degrees from the triode point of L2 (limit 55 degrees on a valid operating point). It checked only that ``out`` lies between 0.2 and 0.4 V and accepted a singular matrix by a global count of gmin notes.
     - serious
     - fail on a device out of saturation and on a DC loop gain under a stated floor, accept a singular matrix only at a node inside the test-charge instance (``xchan.xtest``), whose ladder floats while its switch gates sit at the zero starting guess
     - tests of the stability bench on logs and operating points kept in ``tests/cases``
   * - L5
     - boost_n_pm_deg at tt with the noise levers is 53.5 degrees with nine times the boost area, 41 degrees at 20 uA and 37.8 degrees with all levers (limit 55 degrees).
     - serious
     - compensate each boost loop to cross above the main loop's 22 to 25 MHz and below the folding-node pole
     - boost_n_pm_deg, boost_p_pm_deg
   * - L6
     - A ladder wired backwards (vdac 0.794 V at code 0) gives dac_dnl_lsb 0.152 and dac_inl_lsb 0.083 LSB unchanged (limits 0.5 and 1 LSB). Half the charge per code or a reversed code scale gives residual_pct 0.000 % (limit 1 %). A doubled charge gain in the noise bench halves enc_e, so 1226 e would read 613 e against 1000 e.
     - serious
     - The DAC post script prints lsb_mv and fails on a falling ladder, and dac_lsb_mv holds it to 6.25 mV within 0.1 %. The sequence post script prints slope_mv_per_code and fails on one that is not positive, and sequence_slope_mv holds it to 0.541 to 0.597 mV a code. The noise post script fails on a charge gain more than 25 % from 1/Cf.
     - dac_lsb_mv, sequence_slope_mv, ``tests/test_post_dac.py``, ``tests/test_post_sequence.py``, ``tests/test_post_noise.py``
   * - L7
     - A ladder drawn in any order gives the schematic's dac_dnl_lsb after extraction, because extraction is capacitance only and the kit's mismatch has no position term, so placement can never fail the 0.5 LSB row.
     - minor
     - the layout script prints each bit's centroid offset, and a bench of the project's own applies a 1 % linear sheet-resistance gradient to the drawn units
     - gradient_dnl_lsb in ``signoff/lonket_testcharge.toml`` and its fault msb_unit_out_of_order
   * - L8
     - An exit from test on the cycle after the reset opens injects a full charge, up to 1.59 pC.
     - minor
     - none, because the closing reset clears the charge before readout resumes (raising rst first would avoid the pulse)
     - mode sequences of ``tests/test_sequencer.py``, and the logic bench's exit on edge 21 of a strobe, whose charge step and closing reset logic_failures judges
   * - L9
     - The DAC worst-pick test moved single points symmetrically, so a one-sided MSB step was never tried. The peak-vertex correction of the test signal (about 6e-6 of the peak) was under the test's tolerance of 1e-5, so a sign flip in the parabola passed. The sequence post script's two edge filters each hid the other's removal. The stability bench's own code had no test.
     - minor
     - one-sided steps of each sign before and after a smaller one, a cosine cap sampled every 100 ns whose correction (0.17 %) is 17 times the tolerance, each edge filter tested alone, tests for the stability bench
     - ``test_one_sided_step_is_the_worst``, ``test_peak_vertex_correction``, ``test_supply_ramp_rise_is_dropped``, ``test_rise_under_reset_is_dropped``, ``tests/test_stability.py``
   * - L10
     - The README gave ``.ci/run`` as its test command. ``signoff/pending`` lacked the crossing runs and the datasheet. The Makefile's gmid target and a test carried machine paths. Generated test inputs did not name their generator.
     - minor
     - The README gives ``make test``, which ``.ci/run`` calls. ``make crossings`` writes ``records/crossings.md``. The machine paths are gone. The ngspice-written wrdata cases begin with a line naming ``make cases``, which remakes them, and the other inputs are written by their tests.
     - ``make test``, ``make crossings``, ``make cases``

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At 85 C the kit's vdss stays at 0.127 to 0.131 V or more for any nMOS length, so a 50 mV margin on the output-side sink and cascode needs 0.36 V at rest, above the 0.35 V top of startup_rest_v. A stability bench failing on that margin would fail phase-margin rows that are met.
     - serious
     - the bench fails when Vds is under vdss or a DC loop gain is under its floor, the tail, sinks and mirror aim for 50 mV more, sinks near gm/ID 15 with the rest near 0.33 V
     - stability bench at every corner and crossing
   * - P2
     - An injection capacitor drawn as 1 pF passes every row. LVS matches a schematic with the same slip, the gain rows use the detector pulse, dac_lsb_mv reads vdac, and the residual and DNL are normalised.
     - serious
     - sequence_slope_mv holds the shaper-peak slope to 0.541 to 0.597 mV a code, and 1 pF gives about 0.29 mV
     - sequence_slope_mv, ``test_half_charge_halves_the_slope``
   * - P3
     - A 22-unit row with end dummies under a 1 % gradient gives 0.014 to 0.027 LSB in common-centroid order, 0.078 LSB in plain bit order and 0.045 LSB with one MSB unit swapped, all far under a 0.25 LSB bound.
     - serious
     - gradient_dnl_lsb bound of 0.04 LSB at 1 %, each unit's bit and position from the drawn layout, the layout fault moves an MSB unit out of order
     - gradient_dnl_lsb and its fault msb_unit_out_of_order
   * - P4
     - At 85 C a quarter of the filter current (0.375 nA) against 0.6 nA of gate leakage settles about 30 mV off with a 1.9 ms time constant, and half the feedback replica current (1 nA) is under twice the leakage.
     - serious
     - both currents at least three times the 85 C leakage (1.8 nA or more), filter noise taken down by capacitance
     - startup_rest_v (the worse of the settled and operating-point levels), decay_us, crossings ss_hot, ff_hot and ff_wcs
   * - P5
     - The reset switch's charge leaves about 0.75 mV at the CSA output, which moves the code-7 peak by about 1.8 % of the 2 % that model_peak_error_pct allows, leaving 80 uV.
     - minor
     - the model carries the offset from a block simulation, and model and transistors use the same baseline window. The datasheet's pile-up rate is computed from the final feedback current.
     - model_peak_error_pct (pending, the model is not built)

Review of the built channel
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - With a 0.3 pF pad in place of the detector and the 2 pF injection capacitor still on ``in`` (wafer test, where the test charge is used), reset_pm_deg is 21.9 degrees at tt, 38.1 degrees at fast and 5.1 degrees at slow, phase_margin_deg is 29.9 degrees at slow and boost_n_pm_deg 40.8 degrees (limit 55 degrees). A 2 pF detector gives 14.6 degrees on the reset loop at slow. Both loops are compensated by the load on ``out``, most of which is the input capacitance seen through the reset switch or Cf.
     - serious
     - a static ``wafer`` port switches about 10 pF of cap_cmim onto ``out`` through an nMOS switch whose on-resistance gives a series zero, and the readout compensation is unchanged
     - stability rows of the project's own at the bare pad with ``wafer`` set and at 22 pF with it clear, at every corner and crossing, and the residual and slope rows of the bare-pad sequence
   * - M2
     - At fast the boosted output cascode XMcb is 4.8 mV over vdss and the sinks 17 and 21 mV, and XMsa is 5.3 mV over vdss at ff, 1.08 V, 85 C. Over 30 mismatch samples XMcb falls below vdss in 4 at fast and XMsa in 2 at ff, 1.08 V, 85 C, and no row ran the amplifier's operating point under mismatch.
     - moderate
     - every device of the output stack must stay at or above vdss in each of 30 mismatch samples at every corner
     - saturation_samples_mv, the stability bench's saturation check over 30 mismatch samples at tt, slow and fast
   * - M3
     - At slow the feedback follower's replica sink XMfbs has 24 mV across it against a vdss of 95 mV (14.6 mV at tt), and the rest filter's XMfls 37 mV against 94 mV. The replica carries 1.7 nA at rest and the feedback device 2.97 nA at large signal, so the decay and the pile-up rate depend on the amplitude and the rest level.
     - moderate
     - the followers' n-wells on their gate nodes, 24 um wide followers and 0.5 um by 100 um sinks keep both sinks saturated at every corner, which the same saturation check holds; the datasheet states what remains of the amplitude dependence
     - saturation_samples_mv, which covers the replica sinks, the stability bench's feedback_full_ratio, and decay_us after a small and a full-scale pulse
   * - M4
     - The stability bench broke neither the input-side pMOS boost loop (gpa, 82.8 to 84.1 degrees) nor the mirror's diode loop (2.5 dB of DC gain, 50 to 52 degrees), so a change that made either unstable would pass.
     - moderate
     - both loops broken and their margins printed
     - the stability bench's boost_pa and mirror loops
   * - M5
     - enc_e is 973 e at ss, 1.08 V, 85 C with wcs passives and 962 e at tt, 1.08 V, 85 C (limit 1000 e), and neither crossing was in the crossings record. power_mw is 0.484 mW at tt and 0.490 mW with the bench reference current drawn from vdd (limit 0.5 mW). At fast the nMOS boost loop crosses at 18.7 MHz against the main loop's 14.2 MHz. A 2x overload at slow takes ``out`` to 0.667 V with the pMOS boost amplifier railed, and it returns in 1.2 ms. Each has under 5 % left before extraction of the amplifier.
     - minor
     - enc_e held to 950 e by a row of the project's own so that the extracted amplifier keeps room, the crossings ss_wcs, tt_hot and tt_wcs added, and the overload left to U1
     - the enc_e margin row at tt, slow and fast, and ``make crossings`` (``records/crossings.md``)
   * - M6
     - XCout's comment puts the reset loop's crossover under the nMOS boost loop's, which it is not. XMsc's comment says the sink replica sees the folding voltage, but at fast the sinks carry 2.4 % more than designed and the cascode branch 20.5 uA rather than 15 uA. The README gives the charge slope at slow and the datasheet at tt. The datasheet's ENC curve from 2 to 20 pF implies use at 2 pF, where the channel without the wafer compensation is not stable, and its pile-up rate does not name the feedback current behind it.
     - minor
     - comments and documents corrected, each figure with the run that gives it, and the power stated with the reference current drawn from vdd
     - the corrected comments in ``netlist/lonket_csa.spice`` and ``netlist/lonket_bias.spice``, ``README.md`` and ``doc/datasheet.rst``

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - No fixed compensation holds 55 degrees from a bare pad to 22 pF and still meets rise_ns, enc_e and power_mw. At the bare pad the input holds about 5 pF, and at tt the reset loop crosses near 46 MHz, at the folding pole (about 1.3 pF against the cascodes' 0.43 mS, near 50 MHz). Pulling it to 26.5 MHz takes 16.7 pF on ``out`` (rise about 64 ns at fast, limit 50 ns), 0.58 of the input gm (enc_e 1150 to 1230 e), twice the cascode current (0.52 to 0.54 mW) or 9.7 pF on ``in`` (about 1190 e).
     - serious
     - the switched compensation of M1, set only at wafer test, and the plan's pole figures replaced by the built ones
     - the stability rows of M1 at the bare pad with ``wafer`` set and at 22 pF with it clear, every corner, and the bare-pad sequence's residual and slope rows
   * - Q2
     - At ss, 1.08 V, -20 C, eight times the replica current raises the follower's Vsg by about 75 mV on a replica sink already 71 mV short of vdss, so the current settles near 3.5 nA, 15 % of its setting, with a decay near 50 us.
     - serious
     - the feedback current set by copies of the feedback device, each with its own follower and replica sink at the density of rate 0, and rows on the current ratio and a decay floor rather than an absolute rate
     - rate3_feedback_ratio (8.0 times at tt, slow and fast) and the other rate-3 rows, among them rate3_decay_us
   * - Q3
     - At 85 C four reference inputs of about 0.5 nA on one 2.5 nA rest filter lift vrest 18 mV above vraw rather than 5.6 mV, so the highest rest (0.342 V at ff, wcs, 1.08 V, 85 C) becomes about 0.355 V, outside the 0.25 to 0.35 V of startup_rest_v. A step on a shared vrest reaches each other channel's ``out`` multiplied by 1 + Cin/Cf = 2.84, so 0.2 mV gives 0.29 % against a crosstalk bound of 0.1 %.
     - serious
     - each channel filters a shared vraw itself
     - quad_rest_low_v and quad_rest_high_v (four channels on one bias, each with its own filter), and the tile's crosstalk row once the tile is built
   * - Q4
     - At tt with four channels and rst_n released 20 us after the supply, the shared vbtail carries about 340 pF pulled by 5 uA and settles near 58 us. vraw is near 0 V at the release, and every output reads about 0 V at 120 us.
     - serious
     - the vbtail diode branch scaled with the channel count (about 20 uA for four), and the datasheet states the release time
     - quad_rest_low_v and quad_rest_high_v at tt, slow and fast, with the release time stated in the datasheet; a second vbtail diode of 15 uA that rst_n switches off (X2)
   * - Q5
     - The programmable feedback current needs devices inside lonket_csa, and the per-channel filter and the bias sizing change lonket_bias. Made after the blocks are drawn, each change fails LVS and reopens the extracted rows.
     - serious
     - every port change (wafer, rate, the filter's move, the bias sizing) is made on schematics before lonket_csa and lonket_bias are drawn, so each block is drawn once
     - the order of the work

Review of the robust amplifier
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Seven idle copies of the feedback device with their gates, sources and wells on ``out`` conduct when hot. At fast on 10 pF the decay falls to 30.8 us (limit 50 us) and enc_e rises to 1018 e (limit 1000 e).
     - serious
     - an idle copy's gate is held at vdd by a 10 um long pull-up, its sink is switched off and its well held on vbncas, and every copy, copy 0 included, sits behind the same switches
     - every row of the specification at rate 0 with the idle copies in the netlist, at tt, slow and fast and at the ff, wcs, 1.08 V, 85 C crossing; the stability bench's idle_in_na
   * - W2
     - The rest level spreads 72 mV over the corners and crossings, from 0.2795 V at ss, bcs, -20 C, where the nano-ampere sinks are 18.4 mV under vdss, to 0.3517 V at ss, wcs, 85 C, over startup_rest_v's 0.35 V.
     - serious
     - ``vraw`` from a tap of 40 identical rppd units on vref (0.340 V) and the folding level from another tap of the same string, both flat over process, supply and temperature
     - startup_rest_v at every corner and crossing, saturation_samples_mv at 5 mV, ``records/crossings.md``
   * - W3
     - A clean-clone ``.ci/run`` takes 27 min 10 s of its 30, with the injection capacitor fault on the sequence bench and the feedback slips on the pulse bench, before the amplifier is drawn.
     - serious
     - the injection capacitor fault aimed at a short injection bench (inject_step_mv), the pulse bench stepped at 5 ns, the loops swept at 25 points a decade, the model's rate-3 comparison on three codes, and both configurations signed off side by side; the stability bench starts every point from the rest point's nodes and sweeps its mismatch samples at 2 points a decade, and the sequence, overload and model benches drive the sequencer's clock with 20 ns ramps (design notes: Stability bench time, Sequence bench time)
     - the clean-clone CI time stated in the README: 16 min 24 s, the channel's rows 755 s and its six faults 142 s
   * - W4
     - The comments of XMfbs, XMfbr and the follower contradict the simulator when hot and cold (XMfbs is 18.4 mV under vdss at ss, bcs, -20 C; XMfb carries 2.6 nA at fast, not about 1 nA).
     - lesser
     - each comment rewritten with the figure and the run that shows it
     - the netlist's comments
   * - W5
     - The stability bench's full-scale point is a fixed 0.2 V above ``in``, while the full-scale step is 0.220 V at fast. In readout XCwaf's bottom plate floats on its switch's leakage and goes negative after an overload.
     - lesser
     - the full-scale point at the step that a 1.59 pC pulse gives in the same run, and the overload rows run with ``wafer`` clear from a leaked start
     - the stability bench's full_step_mv, the overload bench

Review of the revised plan beyond the specification
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - With vref ramped 10 to 20 us after rst_n rises, ``vrest`` is 1.5 mV and ``out`` 0.051 V at 120 us (band 0.25 to 0.35 V), and the pseudo-resistor takes about 35 ms to charge 80 pF.
     - serious
     - a vref detector and a delay in lonket_bias hold ``startup`` high until vref is up, and ``startup`` closes each channel's filter switch and a second reset switch across Cf
     - startup_late_rest_v (vref 100 us late) and startup_dip_rest_v (vref lost and restored) at tt, slow and fast; the datasheet's power-up order
   * - X2
     - Sizing the vbtail diode for four channels (about 20 uA) takes power_mw at tt from 0.4875 mW to about 0.5055 mW (limit 0.5 mW).
     - serious
     - the extra 15 uA flows only while rst_n is low
     - power_mw on one channel with the four-channel bias
   * - X3
     - An idle copy with gate and well at vdd puts 0.214 nA into ``in`` at ff, 1.32 V, 85 C, seven of them three times the input's own leakage, and with copy 0 unswitched the rate-3 ratio is 4.0 to 7.2 against 8.
     - serious
     - idle level chosen by the measured current into ``in`` (gate at vdd, well on vbncas, 73 pA a copy at fast), every copy behind the same switches, pull-ups 10 um long
     - rate3_feedback_ratio at 7.5 or more, rate3_pull_up_leak_pct, rate3_rest_v, the stability bench's idle_in_na
   * - X4
     - The extracted amplifier and bias, a device a finger, would take the sequence bench to about 32 minutes at tt.
     - serious
     - an extraction with parallel fingers merged, for the package that draws the two blocks
     - the drawn amplifier and bias (not built yet)

The channel in use
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - At 5 times full scale (7.95 pC in 5 ns) at tt and slow, ``out`` sits at the supply for about 1 ms, ``gp`` collapses to 0 V and ``in`` falls to -0.13 V, and a normal event in that time is lost. The feedback device removes the charge at its large-signal current (2.2 to 3.0 nA), so nothing bounds the time.
     - serious
     - an overload comparator on ``out`` makes the sequencer close the reset switch for a few cycles in readout and set a flag, and the boost amplifiers' outputs are kept off their rails
     - overload_recovery_pct, overload_full_scale_fires and overload_margin_mv at tt, slow and fast, the logic bench's overload rules, and the fault overload_threshold_low
   * - U2
     - Full-scale events of 1.59 pC at 2 kHz at tt lift the baseline by about 60 mV an event to +550 mV, and the amplitude falls. At 5 kHz ``out`` reaches the supply from the 8th event. decay_us reads the small-signal decay (119 us at tt), while a full-scale step takes about 0.7 ms to return.
     - serious
     - the programmable feedback current with its average-current and rate rows, and a pile-up table in the datasheet for each setting
     - the rate-3 rows, and the datasheet's table of the largest average current and the full-scale rate of each setting (rate bench)

The checks under mutation
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - An injection capacitor 5 % small (1.90 pF, drawn and netlisted alike, so LVS matches) passes every row. sequence_slope_mv was 0.541 to 0.597 mV a code, 5 % wide and centred 0.9 % below the measured 0.574 mV, while the corners move the slope by 0.1 %. The residual stays at 0.04 %.
     - serious
     - sequence_slope_mv and wafer_slope_mv hold 0.5712 to 0.5770 mV a code, 0.5 % either side of (Cinj/Cf)(vref/128)/e from the cmim model's area and edge terms, with each correction stated beside the rows. The slip gives 0.5454 to 0.5458 mV a code at tt, slow and fast, 4.5 % under the band.
     - sequence_slope_mv, and inject_step_mv on the short injection bench (1.5622 to 1.5629 mV a code against 1.5545 to 1.5665, 1.4855 mV with the slip at tt), at which the fault inject_cap_small is aimed
   * - K2
     - A reset switch ten times weaker (XMrst 3 um wide rather than 30 um, about 670 Ohm) gives reset_pm_deg 62.0 degrees at tt and 59.3 degrees at fast, and the pulse and start-up benches do not change.
     - serious
     - a row of the project's own holds the reset switch's on-resistance, taken from the stability bench's operating point
     - that row and a planted fault with the reset switch ten times weaker
