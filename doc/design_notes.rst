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
The first transistor cut misses enc_e at all five crossing corners, from 1011 e at ss with bcs passives and 1014 e at ff, 1.08 V, -20 C up to 1326 e at ss, 1.08 V, 85 C and 1353 e at ff, 1.08 V, 85 C with wcs passives (limit 1000 e). The hot crossings are worst, with the input pair at 785 to 819 e and the boost amplifiers at 607 to 681 e, so the cause is that of the misses at the three corners. The fix is the amplifier redesign, and the crossings will be run again on it. Every other row that applies there is met. Note that the charge gain follows the cmim corner through Cf, so it is 138.0 mV/pC with bcs passives and 113.1 mV/pC with wcs passives, inside gain_corners but outside the band that gain_typ holds at typical only. The run is ``make crossings``, recorded in ``records/crossings.md``.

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
