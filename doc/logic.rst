Sequencer logic bench
=====================

The logic bench runs ``rtl/lonket_sequencer.sv`` in Icarus inside ngspice (d_cosim) and lets it drive the
channel's behavioural model (``model/lonket_channel.va``) through the kit's ``sg13g2_buf_1`` buffers. The model's
overload flag ``ovl`` returns to the sequencer through another such buffer. A tester program moves ``rst_n``,
``test`` and a setting line through 1 kOhm sources on a 2 MHz clock with 3 ns edges, and draws overload currents
from the model's input. The bench reads the simulated waveforms back and checks every mode of the sequencer against
the mode table of the plan, the sequencer's answer to each overload, ``busy`` and ``ovf``, and every shaper peak
against the charge that the model should give for its code. A reset test in Icarus alone comes first. Both run from
one command bench, ``python3 -m lonket.logic``, which prints the figures of the rows logic_failures and
logic_unknown_outputs.

You run it through signoff, which supplies the kit header and loads the compiled model::

    make model
    signoff sim signoff/lonket.toml logic

The bench compiles the RTL itself on every run, so a change to the sequencer needs no build step. It takes under two
minutes, nearly all of it ngspice. Progress, every charge step with its peak, every overload reset and every failure
with its time and rule go to stderr, which signoff keeps as ``command.log`` in the run folder.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``failures``
     - Failed checks of the simulated run plus failed value checks of the reset test. Row logic_failures holds it to 0.
   * - ``unknown_outputs``
     - Output bits (code, rst, inj, busy, ovf) that are x or z in the reset test once reset is applied, counted at
       every 50 ns sample. Row logic_unknown_outputs holds it to 0.
   * - ``strobes``
     - Charge steps whose shaper peak was judged.
   * - ``overload_resets``
     - Closing resets that the sequencer made in answer to ``ovl`` in readout.
   * - ``peak_error_lsb``
     - Largest difference between a shaper peak and its prediction, in shaper peaks of one code.

The bench exits non-zero, with no figure, when Icarus or ngspice fails, when ngspice reports an error or an unknown
model, when the deck does not finish, when the waveform file is missing, lacks a column or holds a value that is not a
number, or when an input changes within 20 ns of a clock edge, where its sample cannot be predicted.

Overload answer
---------------

The sequencer samples ``ovl`` through two flip-flops, as it does ``test``, so it acts on the third rising edge after
``ovl`` rises. What it does depends on its mode.

.. list-table::
   :header-rows: 1

   * - Mode
     - Answer to ``ovl``
   * - Start-up reset (``rst_n`` low and the 40 cycles after)
     - none, and ``ovf`` stays clear
   * - Readout
     - the closing reset: rst high for 4 cycles with inj high, then readout, and ``ovf`` set
   * - Test, reset and inject phases
     - ``ovf`` set, the run goes on unchanged
   * - Closing reset
     - ``ovf`` set, the closing reset goes on unchanged

A run's own resets dump an overload within one strobe, so the sequencer leaves the run's timing alone. An overload
that lasts past the closing reset in readout gets another closing reset after one cycle of readout. When ``test`` is
seen high in readout on the same edge as ``ovl``, the run starts. ``ovf`` is cleared on the edge on which the
sequencer sees ``test`` rise, whether or not a run starts (raise ``test`` with ``code_count`` or ``strobe_count`` at 0
to clear it without a run), and by ``rst_n``. An overload seen on that edge keeps it set.

Tester program
--------------

``benches/logic_top.sv`` holds two register settings and picks one with the setting line. The tester moves its lines
200 ns after a rising clock edge, and the sequencer sees ``test`` on the third edge after that. An overload is
either 15.9 pC in 5 ns (ten times full scale), which holds the model's output at its top until a reset, or a burst
of 0.4 mA for a number of cycles, which holds it there even with the reset closed.

.. list-table::
   :header-rows: 1

   * - Step
     - Tester
     - What it covers
   * - 1
     - ``rst_n`` low for 5.45 us while the supply ramps, with a burst of 4 cycles, then high, with a burst of 6 cycles
       in the 40 cycles
     - start-up reset and its 40 cycles, overloads ignored, then readout
   * - 2
     - ``test`` high through a whole run at setting 0, held high 16 cycles past its end, with a burst of 3 cycles from
       edge 5 of strobe 3, 15.9 pC on edge 20 of strobe 5 and on edge 23 of strobe 7, and a burst of 2 cycles from
       the first edge of the closing reset
     - codes 7 to 127 in steps of 15, two strobes each, overloads in a reset phase, in an inject phase with inj low
       and with inj high and in the closing reset, and no restart while ``test`` stays high
   * - 3
     - ``test`` low, 15.9 pC, then a burst of 8 cycles
     - overload resets in readout, one after another for the burst
   * - 4
     - setting 1, ``test`` high through a whole run
     - a second run after ``test`` has been low, codes 3, 44, 85 and 126, two strobes each, and ``ovf`` cleared
   * - 5
     - ``test`` seen low on edge 1 of the first strobe
     - reset phase with inj high, on the code edge
   * - 6
     - ``test`` seen low on edge 10 of the second strobe (setting 1)
     - reset phase with inj low under rst
   * - 7
     - ``test`` seen low on edge 20 of the first strobe
     - reset phase, on the edge where rst would open
   * - 8
     - ``test`` seen low on edge 21 of the first strobe
     - inject phase with inj low
   * - 9
     - ``test`` seen low on edge 25 of the second strobe
     - inject phase with inj high
   * - 10
     - ``rst_n`` low on edge 10 of the second strobe for four cycles, ``test`` dropped meanwhile
     - asynchronous reset in a run, then the start-up reset again

Edges are counted from the edge that raises rst for the strobe (0). Note that in step 8 the sequencer raises inj
with rst still open, so the strobe's charge is injected on the exit edge and the closing reset clears it half a cycle
later. The bench expects that step and judges its peak like any other.

Checks
------

``lonket/logic_check.py`` reads the waveforms and walks the clock edges through the mode table. The logic columns are
read at half the supply, and each change is assigned to the rising clock edge that it follows within 20 ns. The walk
starts once the supply is within 5 % of its final level, and it samples ``test``, the setting line and ``ovl`` at each
edge as the sequencer's flip-flops do. It gives the boots, the runs with their charge steps and codes, the overload
resets, and the mode, rst, inj, ``busy`` and ``ovf`` expected after every edge. Each rule in
``lonket/logic_rules.py`` is a class of its own that judges the waveforms against the walk or against the mode table
directly. Every failure is printed with the rule's name.

.. list-table::
   :header-rows: 1

   * - Rule
     - Fails when
   * - clock edge
     - rst, inj, a code bit, ``busy`` or ``ovf`` changes more than 20 ns after a clock edge, except within 20 ns after
       ``rst_n`` falls
   * - one edge
     - rst and inj both change on one clock edge
   * - inj under rst
     - inj falls while rst is low
   * - inj before rst
     - rst falls with inj high, and inj has been high for less than one cycle
   * - rst with inj low
     - rst opens with inj low outside a test run
   * - code under rst
     - a code bit changes while rst is low, or on the edge where rst changes
   * - start-up reset
     - rst or inj is low while ``rst_n`` is low or within 40 cycles after it rises, or rst is still high 42 cycles
       after it rises
   * - readout
     - rst or inj changes while the walk is in readout, or inj is low as readout starts
   * - closing reset
     - at the end of a run or an overload reset, rst does not fall into readout within two cycles of the edge that
       ends it, falls with inj low, falls with rst and inj high together for less than four cycles, or falls on
       another edge
   * - busy
     - ``busy`` differs from the walk, which raises it with a run's first edge and drops it with the closing reset
   * - overload reset
     - rst does not rise on the third edge after ``ovl`` rises in readout, or inj is low there
   * - overload flag
     - ``ovf`` differs from the walk
   * - overload recovery
     - as an overload reset opens, ``out`` is more than 2 mV off the model's rest and reset offset, or ``ovl`` is
       still high, unless the overload current has flowed within the last microsecond
   * - charge step
     - inj rises with rst low outside a test run
   * - strobe count
     - a run has another number of charge steps than the walk gives
   * - strobe timing
     - a charge step is not on the edge that the walk gives, edge 22 of its strobe or the exit edge in step 8
   * - strobe code
     - the code bits at a charge step are not the strobe's code
   * - shaper peak
     - the shaper peak differs from its prediction by more than 0.25 of one code's peak

A failure of ``busy`` or ``ovf`` is printed once for each stretch of edges on which the line is wrong. A strobe counts
when its reset has opened before the exit. The rule that rst falls only after inj has been high a cycle applies to
every opening into readout. A strobe's own opening has inj low by design and is allowed inside a run only.

Shaper peaks
------------

Each peak is measured as in the sequence bench, against the mean of the shaper from 250 ns to 20 ns before the step.
The prediction integrates the model's own equations from 10.25 us before the step, with rst and inj as simulated and
the DAC at the code that the setting gives. It starts from the simulated output and shaper state, so the tails of
earlier strobes carry over, and it reads the parameters from the ``.model chan`` card in ``benches/logic.sp``, which
sets each of them at the model's default. One code gives 0.573 mV at the shaper for vref = 0.8 V, and the tolerance
of 0.25 of that (0.143 mV) fails a code one off anywhere on the scale. A wrong step therefore fails on its
second code, and a missed strobe fails its run's count. A step with an overload current between the start of its
prediction and the end of its peak window is counted and its code is checked, but its peak is not judged, since the
prediction holds no overload. Three steps of step 2 are left so, and the strobes after them are judged from the state
that the overload left.

Reset test
----------

``benches/logic_reset_tb.sv`` starts with every input unknown and samples the outputs every 50 ns from the moment
``rst_n`` falls. It holds reset with the clock stopped at x, then with the clock running and ``test``, ``ovl`` and the
settings toggling, floating and unknown, then through clock glitches through x and z. It releases reset with
``test`` and ``ovl`` low and the settings still unknown, and checks the start-up reset and readout. Finally it starts
a run, raises ``ovl`` so that ``ovf`` is set, asserts reset in an inject phase with every input going unknown at
once, and checks the reset state again, ``ovf`` clear. Each output bit that is unknown at a sample counts once in
``unknown_outputs``, and each sample off the expected state counts as a failure.

Planted fault
-------------

``tests/faults/reset_opens_with_inject.patch`` counts a strobe's 20 reset cycles from the edge on which inj falls,
so rst opens on edge 22 together with inj. The ``[[fault]]`` entry in ``signoff/lonket.toml`` expects
logic_failures to fail. On a patched copy the bench gave ``failures = 69`` (30 of one edge, 30 of inj before rst,
the strobe counts and the reset test's check of the inject phase) and judged no peak, because inj crossed the model's
threshold before rst did and every charge went into the closed reset switch. A copy whose sequencer ignores ``ovl`` in
readout gave ``failures = 43``, in the rules overload reset, closing reset, overload recovery, busy and strobe timing.

Tests
-----

``tests/test_logic.py`` runs the checks on waveform tables in ``tests/cases/logic_*.txt`` (two strobes at codes
100 and 109), each with one rule broken at a known edge, on one with an overload in readout that the sequencer
answers, and on a table without the inj column and one with a unit in a value. The broken overload cases are a
sequencer that ignores ``ovl``, one that leaves ``ovf`` clear, and a ``busy`` that never falls. The tests also check
the walk's edges for the overload reset, ``busy`` and ``ovf``, refuse an ``ovl`` that changes next to a clock edge,
check the prediction of a 0.4 V step (36.6 mV at the shaper), and run the reset test on the RTL and on a copy that
leaves the code out of reset. You remake the tables with ``make logic-cases``.

``tests/test_sequencer.py`` runs ``tests/cases/sequencer_tb.sv`` in Icarus, which checks every cycle of the runs, the
exits from test, the overload answer in readout and in every phase of a run, a held overload, ``ovl`` in the
start-up reset, and the clearing of ``ovf``.

Results
-------

``signoff sim signoff/lonket.toml logic`` on the RTL as committed gave ``failures = 0``, ``unknown_outputs = 0``,
``strobes = 28``, ``overload_resets = 3`` and ``peak_error_lsb = 0.0552`` in 1 min 42 s on a shared machine. Three
charge steps were counted and left unjudged for the overloads of step 2. The reset test took 2123 samples.
