Sequencer logic bench
=====================

The logic bench runs ``rtl/lonket_sequencer.sv`` in Icarus inside ngspice (d_cosim) and lets it drive the
channel's behavioural model (``model/lonket_channel.va``) through the kit's ``sg13g2_buf_1`` buffers. A tester
program moves ``rst_n``, ``test`` and a setting line through 1 kOhm sources on a 2 MHz clock with 3 ns edges. The
bench reads the simulated waveforms back and checks every mode of the sequencer against the mode table of the plan,
and every shaper peak against the charge that the model should give for its code. A reset test in Icarus alone comes
first. Both run from one command bench, ``python3 -m lonket.logic``, which prints the figures of the rows
logic_failures and logic_unknown_outputs.

You run it through signoff, which supplies the kit header and loads the compiled model::

    make model
    signoff sim signoff/lonket.toml logic

The bench compiles the RTL itself on every run, so a change to the sequencer needs no build step. It takes two to
two and a half minutes, nearly all of it ngspice. Progress, every charge step with its peak, and every failure with its time
and rule go to stderr, which signoff keeps as ``command.log`` in the run folder.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``failures``
     - Failed checks of the simulated run plus failed value checks of the reset test. Row logic_failures holds it to 0.
   * - ``unknown_outputs``
     - Output bits (code, rst, inj, busy) that are x or z in the reset test once reset is applied, counted at every
       50 ns sample. Row logic_unknown_outputs holds it to 0.
   * - ``strobes``
     - Charge steps found and judged.
   * - ``peak_error_lsb``
     - Largest difference between a shaper peak and its prediction, in shaper peaks of one code.

The bench exits non-zero, with no figure, when Icarus or ngspice fails, when ngspice reports an error or an unknown
model, when the deck does not finish, or when the waveform file is missing, lacks a column or holds a value that is
not a number.

Tester program
--------------

``benches/logic_top.sv`` holds two register settings and picks one with the setting line. The tester moves its lines
200 ns after a rising clock edge, and the sequencer sees ``test`` on the third edge after that.

.. list-table::
   :header-rows: 1

   * - Step
     - Tester
     - What it covers
   * - 1
     - ``rst_n`` low for 5.45 us while the supply ramps, then high
     - start-up reset and its 40 cycles, then readout
   * - 2
     - ``test`` high through a whole run at setting 0, held high 16 cycles past its end
     - codes 7 to 127 in steps of 15, two strobes each, and no restart while ``test`` stays high
   * - 3
     - ``test`` low, setting 1, ``test`` high through a whole run
     - a second run after ``test`` has been low, codes 3, 44, 85 and 126, two strobes each
   * - 4
     - ``test`` seen low on edge 1 of the first strobe
     - reset phase with inj high, on the code edge
   * - 5
     - ``test`` seen low on edge 10 of the second strobe (setting 1)
     - reset phase with inj low under rst
   * - 6
     - ``test`` seen low on edge 20 of the first strobe
     - reset phase, on the edge where rst would open
   * - 7
     - ``test`` seen low on edge 21 of the first strobe
     - inject phase with inj low
   * - 8
     - ``test`` seen low on edge 25 of the second strobe
     - inject phase with inj high
   * - 9
     - ``rst_n`` low on edge 10 of the second strobe for four cycles, ``test`` dropped meanwhile
     - asynchronous reset in a run, then the start-up reset again

Edges are counted from the edge that raises rst for the strobe (0). Note that in step 7 the sequencer raises inj
with rst still open, so the strobe's charge is injected on the exit edge and the closing reset clears it half a cycle
later. The bench expects that step and judges its peak like any other.

Checks
------

The logic columns are read at half the supply, and each change is assigned to the rising clock edge that it follows
within 20 ns. The checks start once the supply is within 5 % of its final level. Every failure is printed with the
rule name of the table below.

.. list-table::
   :header-rows: 1

   * - Rule
     - Fails when
   * - clock edge
     - rst, inj or a code bit changes more than 20 ns after a clock edge, except within 20 ns after ``rst_n`` falls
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
   * - charge step
     - inj rises with rst low outside a test run
   * - start-up reset
     - rst or inj is low while ``rst_n`` is low or within 40 cycles after it rises, or rst is still high 42 cycles
       after it rises
   * - readout
     - rst or inj changes between the end of a start-up or closing reset and the next run or ``rst_n`` falling
   * - closing reset
     - after a run ends or ``test`` is seen low, rst does not fall within six cycles, falls with inj low, or falls
       with rst and inj high together for less than four cycles
   * - strobe count
     - a run has another number of charge steps than its setting and its exit allow
   * - strobe timing
     - a charge step is not on edge 22 of its strobe, or on the exit edge in step 7
   * - strobe code
     - the code bits at a charge step are not the strobe's code
   * - shaper peak
     - the shaper peak differs from its prediction by more than 0.25 of one code's peak

A test run starts on the third edge after ``test`` rises, and the bench derives every run's charge steps from that
edge, the setting, the 28-cycle strobe and the edge on which ``test`` is seen low. A strobe counts when its reset has
opened before the exit. The rule that rst falls only after inj has been high a cycle applies to every opening into
readout. A strobe's own opening has inj low by design and is allowed inside a run only.

Shaper peaks
------------

Each peak is measured as in the sequence bench, against the mean of the shaper from 250 ns to 20 ns before the step.
The prediction integrates the model's own equations from 10.25 us before the step, with rst and inj as simulated and
the DAC at the code that the setting gives. It starts from the simulated output and shaper state, so the tails of
earlier strobes carry over, and it reads the parameters from the ``.model chan`` card in ``benches/logic.sp``, which
sets each of them at the model's default. One code gives 0.573 mV at the shaper for vref = 0.8 V, and the tolerance
of 0.25 of that (0.143 mV) fails a code one off anywhere on the scale. A wrong step therefore fails on its
second code, and a missed strobe fails its run's count.
On the clean run the prediction is met within 0.06 LSB.

Reset test
----------

``benches/logic_reset_tb.sv`` starts with every input unknown and samples the outputs every 50 ns from the moment
``rst_n`` falls. It holds reset with the clock stopped at x, then with the clock running and ``test`` and the
settings toggling, floating and unknown, then through clock glitches through x and z. It releases reset with
``test`` low and the settings still unknown, and checks the start-up reset and readout. Finally it starts a run,
asserts reset in an inject phase with every input going unknown at once, and checks the reset state again. Each
output bit that is unknown at a sample counts once in ``unknown_outputs``, and each sample off the expected state
counts as a failure.

Planted fault
-------------

``tests/faults/reset_opens_with_inject.patch`` counts a strobe's 20 reset cycles from the edge on which inj falls,
so rst opens on edge 22 together with inj. The ``[[fault]]`` entry in ``signoff/lonket.toml`` expects
logic_failures to fail. On a patched copy the bench gave ``failures = 67`` and found no charge step at all, because
inj crossed the model's threshold before rst did and every charge went into the closed reset switch.

Tests
-----

``tests/test_logic.py`` runs the checks on waveform tables in ``tests/cases/logic_*.txt`` (two strobes at codes
100 and 109), each with one rule broken at a known edge, and on a table without the inj column and one with a
unit in a value. It also checks the prediction of a 0.4 V step (36.6 mV at the shaper), and runs the reset test on
the RTL and on a copy that leaves the code out of reset. You remake the tables with ``make logic-cases``.

Results
-------

``signoff sim signoff/lonket.toml logic`` on the RTL as committed gave ``failures = 0``, ``unknown_outputs = 0``,
``strobes = 31`` and ``peak_error_lsb = 0.0588`` in 1 min 56 s to 2 min 27 s on a shared machine, with peaks from
1.646 mV (code 3) to 72.66 mV (code 127). The reset test took 2123 samples. ``signoff run signoff/lonket.toml --only
faults`` reported the planted fault caught by logic_failures with 67 failed checks.
