Lonket readout channel datasheet
================================

Lonket is one readout channel for a multi-anode photomultiplier, delivered as analog IP on IHP SG13G2 with sg13_lv
devices only. A charge-sensitive amplifier (CSA) with gain-boosted folded cascodes and an 8 pF cap_cmim feedback
capacitor turns the anode charge into a voltage step of about 125 mV/pC at ``out``, which you feed to a 1 us CR-RC
shaper of your own. A 7-bit R-2R DAC and a 2 pF injection capacitor put a known charge on the input (12.5 fC a code,
1.59 pC at full scale), so that a production tester can measure each channel's gain and linearity without light.
The sequencer ``lonket_sequencer`` steps the DAC and drives the reset and injection strobes from a 2 MHz clock.

Block diagram
-------------

::

     iref 5 uA --------> lonket_bias --bias lines--> lonket_csa --> out (to your 1 us CR-RC shaper)
     vref 0.8 V --+----> (rest divider:    vraw,      ^ in <- detector anode (10 pF)
                  |       vovl, start-up)  vovl,      ^ wafer, rate0, rate1 (static)
     rst_n -------|----> (start-up boost)  startup    v ovl (out above its range)
                  +----> lonket_dac -> lonket_inject (2 pF) -+
     clk, rst_n, test, ovl -> lonket_sequencer -> b0 to b6, rst, inj, busy, ovf

The analog channel is the subcircuit ``lonket_channel`` in ``netlist/lonket_channel.spice``. It contains the bias
generator, the CSA and the test-charge generator ``lonket_testcharge`` (DAC and injection switch), which is the drawn
block. The sequencer is SystemVerilog (``rtl/lonket_sequencer.sv``) and is synthesised with your digital logic.

.. image:: lonket_testcharge.png
   :width: 400

The test-charge generator takes 200.7 um by 209.3 um. Its floorplan and ports are described in ``doc/layout.rst``.

Ports
-----

Every logic input of ``lonket_channel`` switches near half the supply and must be driven by a standard cell (the
benches use ``sg13g2_buf_1``) with real edges.

==========  ===========  =========  =========  ===============================================================
Port        Direction    Minimum    Maximum    Function
==========  ===========  =========  =========  ===============================================================
vdd         supply       1.08 V     1.32 V     Analog and logic supply
vss         supply       0 V        0 V        Ground
iref        input        5 uA       5 uA       Bias reference current into the pin, from a source of at least
                                               20 MOhm (only 5 uA is simulated)
vref        input        0.8 V      0.8 V      Reference of the DAC and of the rest divider (40 uA), with a
                                               source impedance under 58 Ohm, valid before rst_n rises (only
                                               0.8 V is simulated); see Reference and start-up
rst_n       input        0 V        vdd        Low holds the bias filters and the rest filter in their fast
                                               start-up state
in          input        0 pC       1.59 pC    Detector anode, which rests near 0.34 V, and the charge drawn
                                               from it in one pulse
out         output       0.25 V     0.58 V     CSA output into 1 pF, rests at 0.25 to 0.35 V and rises Q/Cf
rst         input        0 V        vdd        High closes the reset switch across Cf
wafer       input        0 V        vdd        Static. High at wafer test with a bare pad, where it switches
                                               about 10 pF onto ``out``, low in readout
rate0,      input        0 V        vdd        Static feedback rate, rate1 the MSB: 1, 2, 4 or 8 copies of the
rate1                                          feedback device; 0 is the specification's mode (see Feedback rate)
ovl         output       0 V        vdd        High while ``out`` is above the overload threshold (0.68 to
                                               0.69 V); drive the sequencer's ``ovl`` through a buffer
inj         input        0 V        vdd        Low puts the injection capacitor on the DAC output, the rising
                                               edge injects the charge
b0 to b6    input        0 V        vdd        DAC code, b0 is the LSB
==========  ===========  =========  =========  ===============================================================

The maximum at ``out`` is the top of the rest band plus 1.59 pC at the highest gain that the corners allow
(143.75 mV/pC).

Operating conditions
--------------------

=====================  ========================  ==================================================
Condition              Range                     Default for the figures
=====================  ========================  ==================================================
Supply (vdd)           1.08 to 1.32 V            1.2 V
Temperature            -20 to 85 C               27 C
Reference current      5 uA                      5 uA, 20 MOhm and 2 pF source
DAC reference          0.8 V                     0.8 V through 10 Ohm
Detector               10 pF                     10 pF, 5 ns current pulse
Output load            1 pF                      1 pF input of a 1 us CR-RC shaper
Sequencer clock        2 MHz                     2 MHz, 20 ns ramps (3 ns edges in the logic bench)
=====================  ========================  ==================================================

Unless a figure names another, it is taken at the typical corner with these defaults. The corners are:

======  ===========  ======  ===========  ========
Corner  Transistors  Supply  Temperature  Passives
======  ===========  ======  ===========  ========
tt      tt           1.2 V   27 C         typical
slow    ss           1.08 V  -20 C        wcs
fast    ff           1.32 V  85 C         bcs
======  ===========  ======  ===========  ========

The DAC, residual and charge-scale figures are taken at 1.08 V at each corner. The crossings of these ranges (slow
transistors hot, fast transistors cold and hot at 1.08 V, passives against transistors) are recorded in
``records/crossings.md``.

Operation
---------

In readout, ``rst`` is low and ``inj`` is high, so the injection capacitor's bottom plate sits on vss and the DAC's
resistor noise never reaches the input. A charge Q drawn from ``in`` raises ``out`` by Q/Cf within about 40 ns. The
feedback device then returns the output to rest. For a small pulse this is nearly exponential (the pulse bench
reads a decay constant of 114 to 254 us over the corners), and for a large step the device carries a near-constant
current, so the return takes longer (see Pile-up rate).

After power-up, hold ``rst_n`` low while the supply and vref settle. The start-up bench ramps vdd and vref in 10 us,
releases ``rst_n`` at 20 us and finds the output at rest 100 us later (see Reference and start-up). The sequencer keeps ``rst`` high for 40 clock cycles after
``rst_n`` rises.

Modes
~~~~~

=================================================  ====  ==============  ==========  =====================
Mode                                               test  rst             inj         Injection capacitor
=================================================  ====  ==============  ==========  =====================
rst_n low, and 40 cycles after it rises            x     1               1           vss
Readout                                            0     0               1           vss
Test, reset phase                                  1     1               1, then 0   vss, then vdac
Test, inject phase                                 1     0               0, then 1   vdac, then vss
Closing reset, after the last strobe or test low   x     1 for 4 cycles  1           vss
=================================================  ====  ==============  ==========  =====================

The injection capacitor returns to vdac only while ``rst`` is high, and ``rst`` and ``inj`` never change on the same
clock edge. Every exit from test goes through the closing reset, so readout resumes at rest with no charge left on
Cf. The DAC code changes only while ``rst`` is high, and the closing reset parks it at code 0.

Sequencer
~~~~~~~~~

The sequencer's configuration inputs are static. They are sampled when a run starts, which happens when ``test``
has been seen high (two flip-flops synchronise it) and the sequencer is armed. A finished run starts again only
after ``test`` has been low.

================  =====  ===============================================================================
Input             Width  Function
================  =====  ===============================================================================
start_code        7      Code of the first strobes
code_step         7      Added to the code after each code's strobes. The sum wraps at 128, so keep
                         start_code + (code_count - 1) x code_step at or below 127.
code_count        8      Number of codes in a run (0 starts no run)
strobe_count      4      Strobes at each code (0 starts no run)
ovl               1      Overload flag from the channel's ``ovl``, sampled through two flip-flops
================  =====  ===============================================================================

================  =========  =======================================================================
Output            Direction  Function
================  =========  =======================================================================
code[6:0]         output     DAC code, to b0 to b6
rst               output     Reset strobe, to rst
inj               output     Injection strobe, to inj
busy              output     High from the start of a run to the end of its closing reset
ovf               output     Sticky overload flag, set by an overload seen outside the start-up reset,
                             cleared on the edge on which a rise of ``test`` is seen (with or without a
                             run; ``code_count`` or ``strobe_count`` at 0 clears it without one) and by
                             ``rst_n`` low
================  =========  =======================================================================

Each strobe takes 28 cycles (14 us at 2 MHz). Counted in clock edges from the edge that raises ``rst``:

====  ============================================================================
Edge  Event
====  ============================================================================
0     ``rst`` rises
1     ``code`` takes its new value (first strobe of a code only)
2     ``inj`` falls, the injection capacitor charges to vdac
20    ``rst`` falls
22    ``inj`` rises and injects code x 12.5 fC, and the shaper peaks about 1 us later
28    next strobe, or the closing reset of 4 cycles
====  ============================================================================

At the next injection the shaper's response to the reset step has decayed to 0.05 % of the step. Codes 7 to 127 in
steps of 15 with two strobes each (the sequence bench) take 18 strobes, 252 us, and 2 us of closing reset.

Overload
~~~~~~~~

Past full scale ``out`` runs to the supply, and the feedback device alone would take over a millisecond to bring it
back. A comparator on ``out`` (0.4 uA) raises ``ovl`` when ``out`` rises through 0.682 to 0.691 V and drops it at
0.659 V, 23 to 32 mV of hysteresis, against a full-scale output of 0.524 to 0.554 V: 136.3 to 157.9 mV of margin at tt,
slow and fast (comparator bench, ``vovl`` from tap 33 of the rest divider). In readout the sequencer answers a rise of
``ovl`` on the third clock edge with the closing reset, ``rst`` high for 4 cycles with ``inj`` high, so no charge is
injected, and sets ``ovf``. Clamps keep the boost amplifiers' outputs off their rails while ``out`` is held at the
supply, and ``in`` falls to about -0.53 V under a 15.9 pC overload.

The overload bench runs readout with the sequencer answering through the kit buffers: a 1.59 pC event, an overload
of 15.9 pC (ten times full scale) and the same 1.59 pC event 50 us later. The reset closes 1.08 to 1.09 us after the
overload and stays closed 2 us, and the second event's shaper peak is within 0.092 to 0.108 % of the first at tt,
slow and fast. A 1.59 pC event alone raises neither ``ovl`` nor ``rst`` and leaves ``ovf`` clear.

Feedback rate
~~~~~~~~~~~~~

``rate0`` and ``rate1`` switch in 1, 2, 4 or 8 identical copies of the feedback device, each with its own follower and
sink, so a higher setting carries a proportionally larger average anode current with a shorter decay, at the cost
of noise. The copies that are not switched in sit with their gate at vdd and their sink disconnected, and leak about
0.5 nA of gate tunnelling into ``in`` at fast, which copy 0 carries back. Rate 0 is the specification's mode, in
which every row above is judged.

Each figure below is from the rate bench, or for ENC the noise bench, of the fresh-clone run of the Results, except
ENC at rates 1 and 2 (``signoff sim signoff/lonket.toml noise --corner tt,slow,fast --at rate=1,2``, run with XMnc at
9.6 um before its last change to 10.4 um, which moved enc_e by under 0.1 e). The decay
constants are read over a window after a 0.1 pC and after a 1.59 pC event. The largest average current is the DC
anode current at which ``out`` reaches the top of its range (its rest plus the full-scale step), and the pile-up
rate is that current over 1.59 pC: full-scale events above it drive ``out`` out of its range.

======  ===========================  ===========================  ==========================  ====================  ======================
Rate    Decay after 0.1 pC, us       Decay after 1.59 pC, us      Largest average current     Full-scale pile-up    ENC on 10 pF, e rms
        (tt, slow, fast)             (tt, slow, fast)             nA (tt, slow, fast)         kHz (tt, slow, fast)  (tt, slow, fast)
======  ===========================  ===========================  ==========================  ====================  ======================
0       254, 226, 114                1342, 1333, 563              1.07, 1.11, 2.70            0.67, 0.70, 1.70      787, 733, 900
1       144, 116, 72                 691, 649, 338                1.86, 2.14, 4.34            1.17, 1.35, 2.73      806, 761, 925
2       74, 57, 40                   269, 258, 162                3.46, 4.21, 7.64            2.17, 2.65, 4.80      844, 812, 980
3       37, 28, 21                   106, 103, 72                 6.63, 8.32, 14.2            4.17, 5.23, 8.94      911, 901, 1079
======  ===========================  ===========================  ==========================  ====================  ======================

Past the largest average current the bench's sweep passes the copies' sinks, where ngspice falls back to a
transient operating point; at each figure above the copies carry the current less the input's leakage (4.14 nA
of the 4.21 nA at slow and rate 2), but in an earlier run the fallback gave 7.05 nA there with the copies at
1.43 nA, as ``doc/design_notes.rst`` records. The feedback current at rate 3 is 7.99 to 8.06 times that of rate 0 at
the same corner, the gain 110.9 to 135.0 mV/pC, the rise 31.9 to 36.6 ns and every loop's margin at least 57.7
degrees (rate3 rows of the Results run).

Change the rate with the channel at rest and away from an event. A change while biased moves charge through the
switched gates. From rate 0 to rate 3 at rest, -9.3 fC reaches ``in`` (``out`` steps
down 1.2 mV), the new copies' gates fall from vdd at their sinks' current over 61 us, and ``out`` is within 1 mV of
its new rest, 7.1 mV higher, 43 us after the change. Back to rate 0 the pull-ups lift the gates within microseconds,
-71 fC reaches ``in``, and ``out`` is within 1 mV of its rest 122 us later (``make rate-change``, tt, with XMnc at 9.6 um).

Reference and start-up
~~~~~~~~~~~~~~~~~~~~~~

``vref`` is a readout input as well as the DAC's reference. A string of 40 rppd units in ``lonket_bias`` draws 40 uA
from it and sets the rest level ``vraw`` at tap 17 (0.340 V, through about 4.9 kOhm), the folding level at tap 9
(0.180 V) and the overload threshold ``vovl`` at tap 33 (0.660 V). The rest level therefore follows vref to within
the divider's ratio, and the output rests at 0.332 to 0.342 V over tt, slow and fast and every start-up case below.
Drive vref from a source under 58 Ohm, which also keeps the DAC's LSB: a full-code step of the DAC moves vref by
0.72 to 0.90 mV through 58 Ohm, and the output's rest moves by 0.03 to 0.07 mV 100 us later (code_step bench).

Power up vdd and vref together, or vref first, and hold ``rst_n`` low until both are valid. A detector on ``vraw``
keeps each channel's rest filter in its start-up state (its switch closed, so the 80 pF filter follows ``vraw``)
until ``vraw`` is valid and ``rst_n`` is high, and the bias generator adds 15 uA to its tail line while ``rst_n`` is low
to charge the four channels' decoupling. With vdd ramped in 10 us and ``rst_n`` released at 20 us, the start-up switch
opens at 26.1, 31.8 and 20.0 us at tt, slow and fast for one channel, and at 39.0, 51.8 and 23.0 us for four channels
on one ``lonket_bias``; readout is at rest from then on (start-up and four-channel start-up benches of the Results
run). With vref 100 us late the switch opens 13 to 16 us after vref is up (119.3 to 125.5 us), and after vref drops
to zero for 20 us in readout it closes and opens again 13 to 16 us after vref is back; in each case the output rests
at 0.332 to 0.342 V.

Clear ``wafer`` for readout. Left set on a 10 pF detector it keeps the gain (124.6 mV/pC at tt) and every loop
stable, but the 10 pF it puts on ``out`` slows the rise of a 1.59 pC step to 65.2, 60.9 and 67.2 ns at tt, slow and
fast, over the 50 ns of rise_ns (``signoff sim signoff/lonket.toml pulse --corner tt,slow,fast --at wafer=1``, with XMnc at 9.6 um).

Results
-------

Every figure below comes from one run of ``signoff run signoff/lonket.toml`` in a fresh clone (``bash .ci/run``), which
ended SIGNOFF PASS. Each is the worst over tt, slow and fast,
or at the corner that its row names. The From column says which netlist gave it: the schematic (the CSA and the bias
generator, with estimated wire loads), the extracted layout (the drawn test-charge generator), the Verilog-A model or
the sequencer's RTL and routed layout. The DAC rows take the worst of 30 mismatch samples a corner. Stretch rows gate
nothing.

======================  =====================================  =============  ======  ======================================
Row                     Limit                                  Figure         Corner  From
======================  =====================================  =============  ======  ======================================
gain_typ                118.75 to 131.25 mV/pC                 124.34         tt      schematic
gain_corners            106.25 to 143.75 mV/pC                 138.14         fast    schematic
rise_ns                 at most 50 ns                          38.24          fast    schematic
decay_us                at least 50 us                         113.9          fast    schematic
power_mw                at most 0.5 mW                         0.4792         tt      schematic
enc_e                   at most 1000 e rms                     899.92         fast    schematic, .noise estimate
enc_stretch_e           at most 700 e rms (stretch)            900, not met   fast    schematic, .noise estimate
phase_margin_deg        at least 55 deg                        76.82          fast    schematic
reset_pm_deg            at least 55 deg                        61.55          fast    schematic
boost_n_pm_deg          at least 55 deg                        65.31          slow    schematic
boost_p_pm_deg          at least 55 deg                        77.97          fast    schematic
startup_rest_v          0.25 to 0.35 V                         0.342          slow    schematic
residual_pct            at most 1 % at 1.08 V                  0.023          fast    schematic CSA, extracted DAC
dac_dnl_lsb             at most 0.5 LSB at 1.08 V              0.122          slow    extracted
dac_inl_lsb             at most 1 LSB at 1.08 V                0.088          slow    extracted
dac_dnl_stretch_lsb     at most 0.25 LSB at 1.08 V (stretch)   0.122          slow    extracted
dac_lsb_mv              6.24375 to 6.25625 mV at 1.08 V        6.2483         fast    extracted
sequence_slope_mv       0.5712 to 0.5770 mV a code at 1.08 V   0.57173        fast    schematic CSA, extracted DAC
model_peak_error_pct    at most 2 %                            0.35           fast    model against schematic CSA and
                                                                                      extracted DAC
logic_failures          0 checks                               0              (RTL)   model, sequencer RTL
logic_unknown_outputs   0 outputs                              0              (RTL)   sequencer RTL in Icarus
flow_setup_slack_ns     at least 0 ns                          396.8          slow    routed sequencer
flow_hold_slack_ns      at least 0 ns                          0.101          fast    routed sequencer
flow_route_violations   0                                      0                      routed sequencer
======================  =====================================  =============  ======  ======================================

power_mw is the current of vdd alone, with the 5 uA reference current fed by the bench from its own source. If you
draw the reference from vdd as well, it adds 6 uW at 1.2 V, which makes 0.485 mW at tt.

The ENC is an estimate from .noise weighted by the CR-RC response, because ngspice's devices are silent in a
transient. The flow's slacks are the worst of its slow and fast library corners with a 5 % derate at 2 MHz
(``doc/flow.rst``). The test-charge generator passes the kit's DRC deck with no violation, matches its schematic in
LVS, and keeps the DNL under a 1 % sheet-resistance gradient at 0.006 LSB (limit 0.04 LSB), all from
``signoff run signoff/lonket_testcharge.toml``.

The model's DNL and INL yield over 200 mismatch seeds at 1.08 V is 100 % against the 0.5 LSB and 1 LSB limits and
against the 0.25 LSB stretch, with the worst seed at 0.175 LSB DNL and 0.087 LSB INL (``make yield``, recorded in
``records/yield.md``). The model, its fit and its equations are described in ``doc/model.rst``.

Wafer test and detector range
-----------------------------

At wafer sort the photomultiplier is not attached, so the input sees a bare pad (0.3 pF) and the 2 pF injection
capacitor. Set ``wafer`` there, which switches about 10 pF onto ``out`` so that every loop stays stable, and clear it
in readout. The production test runs the sequence of codes 7 to 127 in that state. Rows of the project's own hold the
test and the pulse response at both ends of the detector range. The full-scale step slews, which damps its ringing, so
the 0.1 pC step shows a loop that rings: on the bare pad with ``wafer`` clear it overshoots 20.7 % at slow, where the
full-scale step overshoots 3.0 % (``signoff sim signoff/lonket.toml pulse --corner slow --at cdet=0.3p --at wafer=0``,
run on the channel before its follower change). The rows' figures come from the fresh-clone signoff run of the
Results.

==============================  ==============================================  ==============  ======  ============================
Row                             Limit                                           Figure          Corner  From
==============================  ==============================================  ==============  ======  ============================
wafer_residual_pct              at most 1 % at 1.08 V, bare pad, wafer set      0.0203          fast    schematic CSA, extracted DAC
wafer_slope_mv                  0.5712 to 0.5770 mV a code, as above            0.57177         fast    schematic CSA, extracted DAC
wafer_overshoot_pct             at most 5 % after 1.59 pC, bare pad, wafer set  1.33            fast    schematic
wafer_small_overshoot_pct       at most 5 % after 0.1 pC, bare pad, wafer set   1.74            tt      schematic
detector22_overshoot_pct        at most 5 % after 1.59 pC, 22 pF                0.232           slow    schematic
detector22_small_overshoot_pct  at most 5 % after 0.1 pC, 22 pF                 0.303           fast    schematic
detector22_rise_ns              at most 50 ns, 22 pF (stretch)                  48.57           fast    schematic
==============================  ==============================================  ==============  ======  ============================

The same run gives the slope on 10 pF as 0.57173 to 0.57258 mV a code, within 0.41 % of the 0.5741 mV that the
capacitor ratio gives, and the residual as 0.012 to 0.023 %. On the bare pad with ``wafer`` set, 1.59 pC rises in
45.8 ns at slow, 50.9 ns at tt and 55.4 ns at fast, because of the added capacitance on ``out``. On 22 pF it rises
in 44.7 to 48.6 ns. The rise time over the detector range is therefore 33 to 39 ns on 10 pF and at most 48.6 ns on
22 pF with ``wafer`` clear, and at most 55.4 ns on the bare pad with ``wafer`` set. The charge gain is the same in
every state within 0.15 %.

Readout with ``wafer`` clear keeps every loop at 55 degrees or more from a detector of 8 pF up at tt, slow and fast
(55.9 degrees at slow on 8 pF, 55.05 degrees on 7 pF, 52.1 degrees on 6 pF, where the reset loop is the lowest;
``signoff sim signoff/lonket.toml stability --at cdet=4p,5p,6p,7p,8p`` at each corner). Set ``wafer`` whenever the input
holds less than 8 pF, and always at wafer sort. With it set, every loop keeps 61 degrees or more from the bare pad to
8 pF (same runs), so it can also stay set on a small detector, at the cost of the slower rise above.

Pile-up rate
------------

At large signals the feedback device carries a near-constant current I_f, set by the replica current of its gate
follower. A step of charge Q then returns to rest in about

    t_return = Q / I_f

and events of charge Q at a sustained rate f pile up, with the output drifting toward the top of its range, when
f Q exceeds I_f. The highest sustained rate is

    f_max = I_f / Q

which is also the largest average anode current that the channel carries before its output leaves its range. The
pulse bench read I_f from the output's slope over the 20 us after a full-scale pulse, as Cf times the slope
(``signoff sim signoff/lonket.toml pulse`` at each corner, on the channel before the rate settings and the flat rest
level; the Feedback rate table gives each setting on the present channel):

======  =======  =================  ==================
Corner  I_f      t_return, 1.59 pC  f_max, 1.59 pC
======  =======  =================  ==================
tt      1.08 nA  1.47 ms            0.68 kHz
slow    1.04 nA  1.53 ms            0.65 kHz
fast    2.61 nA  0.61 ms            1.64 kHz
======  =======  =================  ==================

The follower's sink is saturated at every corner, so I_f no longer grows with the amplitude. The stability bench
reads the sink's current with the output at full scale within 4 to 6 % of its current at rest (feedback_full_ratio
1.046 at tt, 1.051 at slow and 1.040 at fast in the fresh-clone run of the Results). What remains is the follower's own diode, which at 85 C carries its
current at a Vsg of only a few UT, so I_f at fast is about three times the sink's 0.81 nA, and the small-signal
decay constant (254 us at tt, 226 us at slow, 114 us at fast in the Results run) follows I_f rather than the sink. For events smaller
than full scale, f_max grows as 1/Q. The model bench fits I_f to its own decay law and prints it with f_max in every
signoff run. In the fresh-clone run of the Results it gave 1.20, 1.20 and 2.80 nA at tt, slow and fast, so f_max for
1.59 pC is 0.75, 0.75 and 1.76 kHz.

Curves
------

Each curve is drawn by its own make target, which runs the bench through ``signoff sim`` and names that run along the
bottom of the picture. ``make plots`` draws all four in about 25 minutes, one ngspice run at a time.

.. image:: pulse.png
   :width: 640

The CSA output and the shaper output for 1.59 pC from the 10 pF detector at tt, slow and fast (``make plot-pulse``).
The shaper peaks 72.7 mV at tt, 66.1 mV at slow and 80.6 mV at fast, following the cmim corner of Cf.

.. image:: enc_detector.png
   :width: 640

ENC against detector capacitance at tt from 8 pF, the smallest detector on which readout is stable with ``wafer``
clear, to 22 pF (``make plot-enc``, the noise bench with its ``cdet`` parameter). It rises by about 32 e rms a
picofarad, from 724 e rms at 8 pF to 1170 e rms at 22 pF, and at tt the 1000 e rms limit holds up to about 16 pF.

.. image:: peak_code.png
   :width: 640

Shaper peak of each strobe against code and the residual of the mean peaks from their line fit, in percent of the
peak span, for the whole channel running the sequencer at tt and 1.08 V (``make plot-peak``). The peaks rise
0.5741 mV a code, from 3.80 mV at code 7 to 72.69 mV at code 127, and the largest residual is 0.040 % against the
1 % limit.

.. image:: dac_linearity.png
   :width: 640

DNL and INL of the extracted DAC at tt and 1.08 V, the nominal run and the spread of 30 mismatch samples
(``make plot-dac``). The right panel shows the DNL and INL yield of the model over 200 seeds, read from
``build/yield/yield.csv``, and says so plainly when no yield run has been made.

Open items
----------

Every row of the specification that gates the release is met at rate 0. The stretch row enc_stretch_e (700 e rms) is
not met at any corner (733 e at slow to 900 e at fast). At the crossings of ``records/crossings.md`` the 950 e margin
for the drawn input wiring is missed at 1.08 V and 85 C with wcs passives (971 e with ff and 950.04 e with ss
transistors), the folding sink keeps 4.6 and 4.7 mV over vdss in one of 30 samples at ss, 1.08 V, 85 C (typical
and wcs passives), against the 5 mV that the corners hold, and at ss with bcs passives at -20 C the pMOS output
cascode falls under vdss at the full-scale point, so the stability bench gives no figure there. The output stack
keeps 5.5 mV at fast in the worst sample, short of the 20 mV aimed for. ``signoff/pending`` lists each with its
figures.
