Behavioural model
=================

``model/lonket_channel.va`` is a Verilog-A model of the whole channel: the test-charge DAC, the injection capacitor,
the charge amplifier with its rise, decay, reset offset and overload, its noise and the overload comparator. OpenVAF compiles it for ngspice::

    make model

which writes ``build/model/lonket_channel.osdi``. Load it with ``pre_osdi`` in a deck's control section (or an
``osdi`` line in ``.spiceinit``) and place it as::

    .model chan lonket_channel charge_gain=1.246e11
    N1 vdd vss vref b0 b1 b2 b3 b4 b5 b6 inj rst rate0 rate1 in out vdac ovl chan

The ports are those of ``lonket_channel`` less ``iref``, ``rst_n`` and ``wafer``, plus ``vdac``, the DAC output, with
``ovl`` last. The model is continuous in time, so it runs in any transient, AC or noise analysis.

Equations
---------

Logic inputs switch at half the supply through a tanh of 20 mV width. The DAC output is

    vdac = dac_offset + vref (weight0 b0 + ... + weight6 b6)

and the bottom plate of the injection capacitor follows vdac while ``inj`` is low and vss while it is high, through
``r_switch``. The input ``in`` is held at ``v_rest`` through ``r_input``. The charge that raises the output is the
current drawn from ``in``, plus c_inj times the fall of the bottom plate, plus ``q_switch`` at each rise of ``inj``.
The output excess v above ``v_rest`` obeys

    dv/dt = G i - D (1 - exp(-v / Vd)) - s_rst v / t_rst - V_rst ds_rst/dt

where G is ``charge_gain``, D is ``decay_rate``, Vd is ``decay_voltage``, s_rst is the state of ``rst`` and V_rst is
``reset_offset``. The rate lines pick G, D and Vd of their setting (``charge_gain1`` to ``charge_gain3``, ``decay_rate1`` to
``decay_rate3`` and ``decay_voltage1`` to ``decay_voltage3`` for rates 1 to 3). G falls with the rate because more copies of the feedback
device discharge the step before their followers settle, 1.7 % at rate 3 at tt. The feedback device's gate follower keeps its source-gate voltage fixed, so it discharges large
steps at the fixed current D/G and small ones with a time constant of Vd/D. The reset switch leaves V_rst on the
output as it opens. The integrator keeps the whole charge, but the output follows a soft minimum of v and
vdd less ``out_headroom`` less ``v_rest``, so an overload holds the output under the supply until the decay or the
reset has removed the excess. A single pole sets the 10 to 90 % rise time. ``ovl`` is vdd while the output is
above ``v_overload`` and 0 below it, through a tanh of ``overload_width``. White noise at the output, of density
8 tau (ENC q G / e)^2, gives ``enc`` electrons rms after a CR-RC shaper of time constant ``shaper_tau``.

Parameters
----------

=================  ============  ==========================================================================
Parameter          Default       Meaning
=================  ============  ==========================================================================
weight0 to 6       2^i / 128     DAC bit weights, as fractions of vref
dac_offset         0 V           DAC output at code 0
c_inj              2 pF          Injection capacitance
q_switch           0 C           Charge added by the injection switch at each rise of ``inj``
r_switch           2 kOhm        Bottom-plate switch resistance
charge_gain        1.246e11 V/C  Output step per charge drawn from the input
rise_time          40 ns         Output rise, 10 to 90 %
decay_rate         260 V/s       Output slope of a large step
decay_voltage      26 mV         Output excess below which the decay turns exponential
charge_gain1..3    charge_gain   Charge gain at rate 1, 2 and 3
decay_rate1..3     520, 1040,    Output slope of a large step at rate 1, 2 and 3
                   2080 V/s
decay_voltage1..3  26 mV         Knee of the decay at rate 1, 2 and 3
v_rest             0.3 V         Rest level of ``in`` and ``out``
r_input            100 Ohm       Input resistance to the virtual ground
reset_offset       0.75 mV       Output offset left as the reset switch opens
reset_time         50 ns         Time constant of the closed reset switch
out_headroom       50 mV         Highest output below the supply
top_width          10 mV         Width of the soft minimum at the output's top
v_overload         0.65 V        Output level at which ``ovl`` switches, 13/16 of vref
overload_width     2 mV          Transition width of ``ovl``
enc                850 e         Equivalent noise charge at the CR-RC shaper
shaper_tau         1 us          Shaper time constant that ``enc`` refers to
logic_width        20 mV         Transition width of the logic inputs
=================  ============  ==========================================================================

The defaults are round values of the design at typical. For a corner, take the fitted values that the model bench
writes to ``parameters.txt`` in its run folder.

Model bench
-----------

The model bench (``python3 -m lonket.model``, run by signoff at every corner) fits the model to block simulations of
the transistors and then compares the two over the sequencer's codes::

    signoff sim signoff/lonket.toml model --corner tt

============  ===================================================================================================
Run           What it gives
============  ===================================================================================================
levels        The dac bench's deck, the extracted test-charge generator at all 128 codes, fitted by least
              squares to the bit weights and offset
inject        The same block with its output held by a 100 nF capacitor, stepped at 19 codes through kit buffers.
              The capacitor's steps give the charge, and a line through them gives c_inj and q_switch
amplifier     The channel with ``rst`` opened through a kit buffer, then 0.1 pC and 1.59 pC from the 10 pF detector.
              The level under ``rst`` is the rest. The decay after both pulses is fitted to D and Vd, and each step
              and the reset offset are traced back along that fit to their instants. It runs at each rate setting,
              and rates 1 to 3 give their own G, D and Vd
noise         The noise bench's deck and post script, .noise of the channel in readout weighted by the CR-RC
              response, for ``enc``
compare       The channel and the fitted model side by side, both driven by the sequencer in d_cosim through the
              same kit buffers, codes 7 to 127 in steps of 15, each with its own shaper. A second run at rate 3
              takes codes 7, 67 and 127
============  ===================================================================================================

Both sides take each peak above the same baseline window, 0.25 us to 0.02 us before the step, because the reset
offset's shaper tail is still moving there. The bench prints ``peak_error_pct``, the largest difference between
model and transistor peaks as a percentage of the transistors' peak, ``peak_error_rate3_pct``, the same at rate 3, and
the fitted charge gain, injection capacitance, switch charge, reset offset and ENC, with the small-signal decay
constant, feedback current and pile-up rate of each setting. The model's noise is that of rate 0 at every setting.
A corner takes about seven minutes, four and a half of them in the compare run at rate 0 and one and a half in the
one at rate 3 (``signoff sim signoff/lonket.toml model --corner tt``, which gave 0.17 % at rate 0 and 0.74 % at rate 3).

Yield
-----

``make yield`` runs the model's DAC over all 128 codes for 200 seeds at 1.08 V and writes ``records/yield.md`` and
``build/yield/yield.csv``. It first draws the ladder's unit resistor 1000 times on the kit's mismatch library and takes
its sigma about each run's mean. Each seed then draws the ladder's 22 units from that spread, solves the ladder for its
bit weights and gives them to the model. Switch mismatch and the layout's gradient are not drawn; the gradient bench
of ``signoff/lonket_testcharge.toml`` holds the latter. The run takes a few seconds.
