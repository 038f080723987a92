# Lonket

Lonket is a photomultiplier readout channel, delivered as IP on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C). A gain-boosted folded-cascode charge amplifier with an 8 pF feedback capacitor turns the anode charge into a voltage step, a bias generator feeds it from a 5 uA reference, and a 7-bit R-2R DAC with an injection switch puts a known test charge on the input. A SystemVerilog sequencer steps the DAC.

```
 iref 5 uA -> lonket_bias --bias bus--> lonket_csa --> out (to a 1 us CR-RC shaper)
                                          ^ in
 vref 0.8 V -> lonket_dac -> lonket_inject (2 pF) -+
 clk, rst_n, test -> lonket_sequencer -> code[6:0], rst, inj
```

## Ports

The channel is `lonket_channel` in `netlist/lonket_channel.spice`.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 5 uA bias reference |
| vref | input | 0.8 V DAC reference, with a source impedance under 58 Ohm (0.3 % of the ladder unit) |
| rst_n | input | low holds the bias filters in their fast start-up state |
| in | input | detector anode, 10 pF |
| out | output | CSA output, rests near 0.3 V and rises 0.2 V at 1.59 pC |
| rst | input | closes the reset switch across Cf |
| inj | input | low puts the injection capacitor on vdac, its rise injects the charge |
| b0 to b6 | input | DAC code, 12.5 fC a code |

## Results

Every figure comes from the schematic with estimated wire loads. Once lonket_testcharge is drawn, its layout key makes residual_pct, sequence_slope_mv and the DAC rows run on the extracted netlist, and the other rows stay on the schematic. The figures of the specification's rows are the worst over the tt, slow and fast corners as `signoff run signoff/lonket.toml` printed them on the first transistor cut, and the DAC rows take the worst of 30 mismatch samples a corner. The final CI run replaces them. Stretch rows are printed and gate nothing.

| Row | Limit | Figure | Corner | From |
|---|---|---|---|---|
| gain_typ | 118.75 to 131.25 mV/pC | 124.4 | tt | schematic |
| gain_corners | 106.25 to 143.75 mV/pC | 138.0 | fast | schematic |
| rise_ns | at most 50 ns | 12.6 | worst of three | schematic |
| decay_us | at least 50 us | 75.9 | fast | schematic |
| power_mw | at most 0.5 mW | 0.376 | tt | schematic |
| enc_e | at most 1000 e rms | 1226, not met | fast | schematic, .noise estimate |
| enc_stretch_e | at most 700 e rms (stretch) | 1226, not met | fast | schematic, .noise estimate |
| phase_margin_deg | at least 55 deg | 74.1 | worst of three | schematic |
| reset_pm_deg | at least 55 deg | 68.9 | worst of three | schematic |
| boost_n_pm_deg | at least 55 deg | 75.7 | worst of three | schematic |
| boost_p_pm_deg | at least 55 deg | 74.9 | worst of three | schematic |
| startup_rest_v | 0.25 to 0.35 V | 0.276 | fast | schematic |
| residual_pct | at most 1 % at 1.08 V | 0.085 | worst of three | schematic DAC, extracted once drawn |
| dac_dnl_lsb | at most 0.5 LSB at 1.08 V | 0.154 | slow | schematic DAC, extracted once drawn |
| dac_inl_lsb | at most 1 LSB at 1.08 V | 0.087 | slow | schematic DAC, extracted once drawn |
| dac_dnl_stretch_lsb | at most 0.25 LSB at 1.08 V (stretch) | 0.154 | slow | schematic DAC, extracted once drawn |

Two rows of the project's own hold the charge scale, which the normalised residual, DNL and INL cannot see. Their figures come from `signoff sim` runs of the benches named in the notes below the table.

| Row | Limit | Figure | Corner | From |
|---|---|---|---|---|
| dac_lsb_mv | 6.24375 to 6.25625 mV at 1.08 V | 6.2483 | fast | schematic DAC, extracted once drawn |
| sequence_slope_mv | 0.541 to 0.597 mV a code at 1.08 V | 0.5726 | tt, the only corner run | schematic DAC, extracted once drawn |

The dac_lsb_mv figure is from `signoff sim signoff/lonket.toml dac --corner tt,slow,fast --samples 0` and the sequence_slope_mv figure from `signoff sim signoff/lonket.toml sequence --corner tt`. The crossing corners are recorded in `records/crossings.md`. Rows not met and parts not built yet are listed in `signoff/pending`, which CI prints.

## Setup

The machine provides `signoff` (the sign-off command), ngspice, Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. The Python environment is made by `make venv`. Only SIGNOFF PASS from `signoff run` is signed off.

To run the tests, which `.ci/run` calls as well:

    make test

To run the whole channel on transistors through the test-charge sequence at typical, printing each code's peak, the residual and the slope per code:

    make venv && make sequence

| Command | What it does |
|---|---|
| `make test` | measurement, post-script and sequencer tests |
| `make bench BENCH=noise CORNER=slow` | one bench at one corner through `signoff sim` |
| `make sequence` | the sequence bench at tt |
| `make crossings` | pulse, dac, startup, stability and noise once at each crossing corner, outside CI, and writes `records/crossings.md` |
| `make cases` | remakes the ngspice-written test inputs in `tests/cases` from `tests/cases/wrdata_cases.cir` |
| `make gmid` | remakes the gm/ID tables in `sizing/tables`, with `PDK_ROOT` set |
