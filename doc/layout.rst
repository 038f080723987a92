Test-charge generator layout
============================

The test-charge generator (``lonket_testcharge``) is drawn by one gdstk script, ``layout/lonket_testcharge.py``.
It places the kit's own PCells (rppd units, the 2 pF cap_cmim, the switch, driver and logic transistors, and the
tap strips) and wires them with plain rectangles and vias. The devices and their nets are read from
``netlist/lonket_dac.spice`` and ``netlist/lonket_inject.spice``, so the drawing follows the schematic.

.. image:: lonket_testcharge.png
   :width: 600

The picture is made by ``make layout-picture``.

Floorplan
---------

The 22 ladder units (2 um by 150 um each) stand in one row at a 3 um pitch, with a shorted dummy of the same
geometry at each end. Every leg of two units (2R) sits mirrored about the centre of the row, so a linear gradient
cancels within it. The six series units fill the middle, where they are least exposed. The order, left to right, is
the termination leg and bits 0 to 6 (first units), series units 1, 3, 5, 4, 2, 0, then bits 6 to 0 and the
termination leg (second units). The script prints each group's centroid offset as it runs.

Every net owns one horizontal Metal2 track in a channel below or above the array, and every terminal reaches its
track by a vertical Metal3 stub. The leg middles and the odd series nodes run below the array, the rest above. Three
series nodes appear on both sides and are joined by Metal3 past the left end of the row. Above the top channel, one
row holds the eight pMOS switches (one n-well on ``vref``), the eight nMOS switches, the seven bit drivers and the
injection-switch logic (one n-well on ``vdd``). The 2 pF capacitor sits right of the array, with its bottom plate
(Metal5) taken to the channel and its top plate (TopMetal1) left as the ``qout`` port.

Ports
-----

Each port is labelled on its Metal2 track in the top cell, ``qout`` on TopMetal1.

==========  =========  ==========================================================
Port        Layer      Use
==========  =========  ==========================================================
vdd         Metal2     Logic supply, driver and logic n-well
vss         Metal2     Ground, substrate taps and ladder dummies
vref        Metal2     DAC reference (0.8 V), pMOS switch sources and their n-well
b0 to b6    Metal2     DAC code, from the sequencer
inj         Metal2     Injection strobe
vdac        Metal2     Ladder output
qout        TopMetal1  Capacitor top plate, to the amplifier input
==========  =========  ==========================================================

Building and checking
---------------------

You build the GDS with ``make layout``, which writes ``build/layout/lonket_testcharge.gds``. KLayout makes each
PCell in its own run, and the results are kept in ``build/layout/pcells`` and reused while their parameters are
unchanged. The block is signed off by ``signoff run signoff/lonket_testcharge.toml``. While you work,
``signoff extract signoff/lonket_testcharge.toml`` gives the LVS match in seconds, and
``signoff run signoff/lonket_testcharge.toml --only drc,lvs`` runs the drawn checks.

The extraction is capacitance only, and the kit's rppd mismatch has no position term, so the DAC bench on the
extracted netlist cannot see placement. The gradient bench (``python3 -m lonket.gradient``) reads the GDS with
KLayout, extracts the rppd units and the switches, and finds each leg's bit by following its switch node through
the switch gate to the driver input (``b0`` to ``b6``, or ``vdd`` for the termination leg). It then simulates the
ladder in ngspice under a linear sheet-resistance gradient of 1 % across the array, in x and in y with each sign,
and prints the worst DNL. A unit moved with its wiring therefore moves in the bench too. Under signoff it also
checks that the extracted netlist holds the same ladder as the GDS that it read.

Results
-------

Every figure comes from the extracted layout. The whole configuration passed ``signoff run
signoff/lonket_testcharge.toml`` (SIGNOFF PASS) in a fresh clone (``bash .ci/run``), with the figures below.

==================  ================  ==========  ===========================================================
Row                 Limit             Figure      Where
==================  ================  ==========  ===========================================================
DRC                 no violation      none        kit's KLayout deck, density and antennas not run
LVS                 match             82 devices  13 ports, shorted dummies dropped
dac_dnl_lsb         at most 0.5 LSB   0.122       worst of 30 samples at tt, slow and fast (slow), 1.08 V
gradient_dnl_lsb    at most 0.04 LSB  0.00614     1 % in x, either sign, the y cases give 0
Wiring              none              2019 fF     capacitance of the extracted wiring, on 42,000 um2
==================  ================  ==========  ===========================================================

``signoff run signoff/lonket.toml`` runs the same extraction inside the main configuration and gives DNL
0.122 LSB and INL 0.088 LSB, the worst of 30 samples at each of tt, slow and fast, at 1.08 V. Moving the MSB leg's first unit to the end of the
row (the planted fault in ``tests/faults``) raises the gradient figure to 0.087 LSB while DRC and LVS still pass,
and the fault check of the full run catches it. In plain bit order the gradient bench gives 0.077 LSB
(``tests/test_gradient.py``).
