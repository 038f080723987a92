# Lonket

Lonket is a photomultiplier readout channel, delivered as IP on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C). A gain-boosted folded-cascode charge amplifier with an 8 pF feedback capacitor turns the anode charge into a voltage step, a bias generator feeds it from a 5 uA reference, and a 7-bit R-2R DAC with an injection switch puts a known test charge on the input. A SystemVerilog sequencer steps the DAC.

```
 iref 5 uA --------> lonket_bias --bias lines--> lonket_csa --> out (to a 1 us CR-RC shaper)
 vref 0.8 V --+----> (rest divider:    vraw,      ^ in  ^ wafer (10 pF on out at wafer test)
              |       vovl, start-up)  vovl,      |     ^ rate[1:0] (1, 2, 4 or 8 feedback copies)
 rst_n -------|----> (start-up boost)  startup    |     v ovl (out above its range)
              +----> lonket_dac -> lonket_inject (2 pF) -+
 clk, rst_n, test, ovl -> lonket_sequencer -> code[6:0], rst, inj, busy, ovf
```

## Ports

The channel is `lonket_channel` in `netlist/lonket_channel.spice`.
The datasheet, `doc/datasheet.rst`, gives every port's levels, the operating conditions, the modes, the sequencer's timing and the curves.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 5 uA bias reference |
| vref | input | 0.8 V reference of the DAC and, through a 40-unit divider in lonket_bias, of the output's rest level and the overload threshold; 40 uA, a source impedance under 58 Ohm, valid before rst_n rises |
| rst_n | input | low holds the bias filters and the rest filter in their fast start-up state |
| in | input | detector anode, 8 to 22 pF in readout (10 pF specified), or a bare pad with wafer set |
| out | output | CSA output, rests at 0.34 V and rises 0.2 V at 1.59 pC |
| rst | input | closes the reset switch across Cf |
| wafer | input | static, high at wafer test with a bare pad, where it switches about 10 pF onto `out`, low in readout |
| rate0, rate1 | input | static feedback rate: 1, 2, 4 or 8 copies of the feedback device; 0 is the specification's mode |
| ovl | output | high while `out` is above 0.68 to 0.69 V, past the top of its range; into the sequencer's `ovl` |
| inj | input | low puts the injection capacitor on vdac, its rise injects the charge |
| b0 to b6 | input | DAC code, 12.5 fC a code |

The sequencer `lonket_sequencer` (`rtl/lonket_sequencer.sv`) takes `clk`, `rst_n`, `test`, its start code, step, count and strobe count, and `ovl`; it drives `code[6:0]`, `rst`, `inj`, `busy` and the sticky overload flag `ovf`, which a rising `test` or `rst_n` low clears. In readout a rise of `ovl` closes the reset for four clock cycles.

## Results

Each figure below is the worst over the tt, slow and fast corners (or the one corner that the row names), as `signoff run signoff/lonket.toml` printed it in a fresh clone with `../shared` beside it and an empty HOME (`bash .ci/run`, 16 min 24 s alone on this 8-core machine, of which the channel's rows took 755 s and its six faults 142 s). That run ended SIGNOFF PASS on both configurations. The charge amplifier and the bias generator are simulated from their schematics with estimated wire loads. The test-charge generator (`lonket_testcharge`) is drawn, so every bench of both configurations simulates its extracted netlist, and the rows that depend on it are marked extracted. The DAC rows and `saturation_samples_mv` take the worst of 30 mismatch samples a corner. Stretch rows are printed and gate nothing. Every row of the specification is judged at rate 0, with the seven idle feedback copies and the rest filter in the channel.

| Row | Limit | Figure | Corner | From |
|---|---|---|---|---|
| gain_typ | 118.75 to 131.25 mV/pC | 124.34 | tt | schematic |
| gain_corners | 106.25 to 143.75 mV/pC | 138.14 | fast | schematic |
| rise_ns | at most 50 ns | 38.24 | fast | schematic |
| decay_us | at least 50 us | 113.9 | fast | schematic |
| power_mw | at most 0.5 mW | 0.4792 | tt | schematic |
| enc_e | at most 1000 e rms | 899.92 | fast | schematic, .noise estimate |
| enc_stretch_e | at most 700 e rms (stretch) | 899.92, not met | fast | schematic, .noise estimate |
| phase_margin_deg | at least 55 deg | 76.82 | fast | schematic |
| reset_pm_deg | at least 55 deg | 61.55 | fast | schematic |
| boost_n_pm_deg | at least 55 deg | 65.31 | slow | schematic |
| boost_p_pm_deg | at least 55 deg | 77.97 | fast | schematic |
| startup_rest_v | 0.25 to 0.35 V | 0.3418 | slow (0.3353 at fast) | schematic |
| residual_pct | at most 1 % at 1.08 V | 0.0229 | fast | schematic amplifier, extracted DAC |
| dac_dnl_lsb | at most 0.5 LSB at 1.08 V | 0.122 | slow | extracted |
| dac_inl_lsb | at most 1 LSB at 1.08 V | 0.088 | slow | extracted |
| dac_dnl_stretch_lsb | at most 0.25 LSB at 1.08 V (stretch) | 0.122 | slow | extracted |
| model_peak_error_pct | at most 2 % | 0.35 | fast | model against schematic amplifier and extracted DAC |
| logic_failures | 0 checks | 0 | RTL | sequencer RTL around the model |
| logic_unknown_outputs | 0 outputs | 0 | RTL | sequencer RTL in Icarus |
| flow_setup_slack_ns | at least 0 ns | 396.8 | slow library | routed sequencer |
| flow_hold_slack_ns | at least 0 ns | 0.101 | fast library | routed sequencer |
| flow_route_violations | 0 | 0 | | routed sequencer |

Three rows of the project's own hold what the normalised residual, DNL and INL cannot see: the charge scale and the placement of the ladder units.

| Row | Limit | Figure | Corner | From |
|---|---|---|---|---|
| dac_lsb_mv | 6.24375 to 6.25625 mV at 1.08 V | 6.2483 | fast | extracted |
| sequence_slope_mv | 0.5712 to 0.5770 mV a code at 1.08 V | 0.57173 | fast | schematic amplifier, extracted DAC |
| inject_step_mv | 1.5545 to 1.5665 mV a code | 1.5629 | fast | schematic amplifier, extracted DAC |
| gradient_dnl_lsb | at most 0.04 LSB | 0.0061 | tt | drawn unit positions |

The slope band is 0.5 % either side of (Cinj/Cf)(vref/128)/e = 0.5741 mV, computed from the cmim model's area and edge terms, and `signoff/lonket.toml` states each correction beside the row. The slope is lowest at fast (0.57173 mV a code) and highest at slow (0.57258). The injection bench strobes codes 0, 31, 64 and 127 into an ideal feedback capacitor and reads the charge per code from the steps, in about 8 s a corner against about 4 minutes for the sequence bench.

The amplifier is robust beyond the specification's operating point. Rows of the project's own, from the same run, hold every loop from a bare pad to 22 pF, the devices' saturation over 30 mismatch samples, the reset switch, a noise margin for the drawn input wiring, and the test at wafer sort. That test runs the same sequence with a bare pad (0.3 pF, the 2 pF injection capacitor still on `in`) and the `wafer` input set, which switches about 10 pF onto `out` so that every loop stays stable.

| Row | Limit | Figure | Corner | From |
|---|---|---|---|---|
| Every loop, bare pad, wafer set | at least 55 deg | 58.26 (mirror) | tt | schematic |
| Every loop, 22 pF, wafer clear | at least 55 deg | 63.33 (mirror) | slow | schematic |
| boost_pa_pm_deg, mirror_pm_deg (10 pF) | at least 55 deg | 82.18, 57.82 | fast, slow | schematic |
| saturation_samples_mv | at least 5 mV, 30 samples | 5.5 | fast, sample 17 | schematic |
| reset_switch_ohm | at most 100 Ohm | 80.57 | slow | schematic |
| enc_margin_e | at most 950 e rms | 899.92 | fast | schematic, .noise estimate |
| wafer_residual_pct | at most 1 % at 1.08 V, bare pad, wafer set | 0.0203 | fast | schematic amplifier, extracted DAC |
| wafer_slope_mv | 0.5712 to 0.5770 mV a code at 1.08 V, bare pad, wafer set | 0.57177 | fast | schematic amplifier, extracted DAC |
| wafer_overshoot_pct | at most 5 % after 1.59 pC, bare pad, wafer set | 1.33 | fast | schematic |
| wafer_small_overshoot_pct | at most 5 % after 0.1 pC, bare pad, wafer set | 1.74 | tt | schematic |
| detector22_overshoot_pct | at most 5 % after 1.59 pC, 22 pF | 0.232 | slow | schematic |
| detector22_small_overshoot_pct | at most 5 % after 0.1 pC, 22 pF | 0.303 | fast | schematic |
| detector22_rise_ns | at most 50 ns, 22 pF (stretch) | 48.57 | fast | schematic |
| worst_pm_wafer_deg | at least 55 deg, 10 pF, wafer set (stretch) | 64.17 | tt | schematic |

Rows of the project's own for the rate settings, the overload and the flat rest level, from the same run:

| Row | Limit | Figure | Corner | From |
|---|---|---|---|---|
| rate3_feedback_ratio | at least 7.5 | 7.99 | slow | schematic |
| rate3_rest_v | 0.25 to 0.35 V | 0.3470 | fast | schematic |
| rate3_decay_us | at least 5 us | 21.18 | fast | schematic |
| rate3_gain_mv_per_pc | 106.25 to 143.75 mV/pC | 110.9 | slow | schematic |
| rate3_rise_ns | at most 50 ns | 36.64 | fast | schematic |
| rate3_enc_e | at most 1300 e rms | 1079.3 | fast | schematic, .noise estimate |
| rate3_worst_pm_deg | at least 55 deg | 57.73 | slow | schematic |
| rate3_pull_up_leak_pct | at most 2 % | 0.671 | fast | schematic |
| model_rate3_error_pct | at most 2 % | 0.87 | slow | model against schematic amplifier and extracted DAC |
| overload_recovery_pct | at most 1 % | 0.108 | fast | schematic, sequencer RTL, kit buffers |
| overload_full_scale_fires | 0 events | 0 | tt, slow, fast | schematic, sequencer RTL, kit buffers |
| overload_margin_mv | at least 50 mV | 136.3 | fast | schematic |
| quad_rest_low_v, quad_rest_high_v | 0.25 to 0.35 V, four channels on one bias | 0.3352 to 0.3415 | fast, slow | schematic |
| startup_late_rest_v | 0.25 to 0.35 V, vref 100 us late | 0.3324 to 0.3413 | fast, slow | schematic |
| startup_dip_rest_v | 0.25 to 0.35 V, vref lost for 20 us | 0.3330 to 0.3414 | fast, slow | schematic |
| code_step_rest_mv | -1 to 1 mV, full-code DAC step | -0.071 | fast | schematic |

Readout with `wafer` clear keeps 55 degrees on every loop from 8 pF at tt, slow and fast, so set `wafer` on any input under 8 pF. The feedback current behind the decay, the pile-up rate and the table of each rate setting are in the datasheet.

The drawn block passes the kit's DRC deck with no violation and matches its schematic in LVS (82 devices, 13 ports), with 2019 fF of extracted wiring on 42,000 um2 (`signoff run signoff/lonket_testcharge.toml`). Seven planted faults are caught by the fault checks of the same runs: a feedback replica sink ten times too wide by decay_us (10.7 us at slow), a mistyped feedback capacitor length by gain_corners, a reset switch ten times narrower by reset_switch_ohm (1314 Ohm at slow), an injection capacitor drawn and netlisted at 1.90 pF by inject_step_mv (1.485 mV a code), a reset that opens on the edge where inj rises by logic_failures (69 checks), the overload threshold put inside the output's range by overload_margin_mv (-23.0 mV at fast), and an MSB unit out of centroid order by gradient_dnl_lsb. The crossing corners (slow transistors hot, fast transistors cold and hot at 1.08 V, passives against transistors, and the hot 1.08 V crossings with wcs passives) are recorded in `records/crossings.md` (`make crossings` on this release). There every row of the five benches is met except the ENC margin at 1.08 V and 85 C with wcs passives (971 e with ff transistors), the saturation of the folding sink in one sample of 30 at ss, 1.08 V, 85 C (4.6 mV against 5 mV), the stretch rise on 22 pF at six crossings, and the stability bench at ss with bcs passives at -20 C, where the pMOS output cascode falls 7.4 mV under vdss at the full-scale point and the bench gives no figure. The model's DAC yield over 200 mismatch seeds is 100 % against every DNL and INL limit (`make yield`, `records/yield.md`). Rows not met and parts not built yet are listed in `signoff/pending`, which CI prints.

The datasheet is `doc/datasheet.rst`. The behavioural model is described in `doc/model.rst`, the sequencer's bench in `doc/logic.rst`, its flow in `doc/flow.rst`, the drawn block in `doc/layout.rst`, each design failure with its cause and fix in `doc/design_notes.rst`, and each finding of the design reviews with the run that covers it in `doc/design_review.rst`.

## Setup

The machine provides `signoff` (the sign-off command), ngspice, Icarus Verilog, KLayout, OpenROAD with Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 PDK under `$PDK_ROOT`. The Python environment is made by `make venv`. Only SIGNOFF PASS from `signoff run` is signed off.

To run the tests, which `.ci/run` calls as well:

    make test

To run the whole channel on transistors through the test-charge sequence at typical, printing each code's peak, the residual and the slope per code:

    make venv && make sequence

| Command | What it does |
|---|---|
| `make test` | draws the test-charge generator, then runs the measurement, post-script, bench, sequencer and flow-report tests |
| `make model` | compiles `model/lonket_channel.va` with OpenVAF into `build/model/lonket_channel.osdi` (doc/model.rst) |
| `make yield` | the model's DAC over all 128 codes for 200 mismatch seeds, outside CI, and writes `records/yield.md` (a few seconds) |
| `make layout` | draws `build/layout/lonket_testcharge.gds` from the kit's PCells |
| `make layout-picture` | remakes `doc/lonket_testcharge.png` from the drawn block |
| `make plots` | runs the benches for the datasheet's four curves and draws them into `doc/` (about 25 minutes) |
| `make plot-pulse` | `doc/pulse.png`, the pulse bench at tt, slow and fast, which signoff also runs on the bare pad and on 22 pF for their rows (about 27 minutes) |
| `make plot-enc` | `doc/enc_detector.png`, the noise bench at tt on 8 to 22 pF, where readout is stable with wafer clear (about 13 minutes) |
| `make plot-peak` | `doc/peak_code.png`, the sequence bench at tt, which signoff also runs on the bare pad for its rows (about 10 minutes) |
| `make plot-dac` | `doc/dac_linearity.png`, the dac bench at tt with its 30 samples (under 2 minutes), and the model's yield from `build/yield/yield.csv` (`YIELD_CSV=` names another file) |
| `make bench BENCH=noise CORNER=slow` | one bench at one corner through `signoff sim` |
| `make sequence` | the sequence bench at tt, on 10 pF and on the bare pad with wafer set |
| `make rate-change` | the rate_change bench at tt: rate 0 to 3 and back while biased, the charge that reaches `in` and the settling (under 5 minutes) |
| `make flow` | the sequencer through the stock OpenROAD flow at the slow and fast corners, in `build/flow` (doc/flow.rst) |
| `make crossings` | pulse, dac, startup, stability and noise once at each of the eight crossing corners, outside CI, and writes `records/crossings.md` (15 minutes with six benches at a time, `python -m lonket.crossings --workers 6`; the default is two) |
| `make logic` | the sequencer's logic bench around the channel model and its reset test in Icarus, described in `doc/logic.rst` |
| `make logic-cases` | remakes the waveform tables in `tests/cases` that the logic checks' tests read |
| `make cases` | remakes the ngspice-written test inputs in `tests/cases` from `tests/cases/wrdata_cases.cir` |
| `make gmid` | remakes the gm/ID tables in `sizing/tables`, with `PDK_ROOT` set |
| `make stability-cases` | remakes the operating points and logs in `tests/cases` that the stability bench's tests read |
