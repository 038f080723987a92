Sequencer flow
==============

The test-charge sequencer (``rtl/lonket_sequencer.sv``) is taken from RTL to a routed block by the stock
OpenROAD-flow-scripts (ORFS) in ``$FLOW_HOME`` on the ihp-sg13g2 platform. The flow itself is not changed. The
project supplies the design configuration ``flow/config.mk``, the constraints ``flow/lonket_sequencer.sdc`` and four
short Tcl scripts that ORFS sources at its hooks, all in ``flow/``. One script, ``lonket/flow.py``, runs the flow and
reads its figures.

Running the flow
----------------

You run it with either of these commands from the project's root::

    make flow
    signoff sim signoff/lonket.toml flow

Both run ``python3 -m lonket.flow``. ``signoff run`` runs it as the bench ``flow``, once rather than at each analog
corner, because the flow times its own slow and fast library corners.

The script empties ``build/flow`` first, so that no report of an earlier run can be read, and then runs the ORFS
target ``finish`` (synthesis, floorplan, placement, clock tree, global and detailed routing, fill, the final report
and the merged GDS) with ``WORK_HOME`` in that folder. Make also runs there, so nothing is written into
``$FLOW_HOME`` or the source tree. The whole log is ``build/flow/flow.log``, and the ORFS reports, logs and results
are under ``build/flow/reports``, ``logs`` and ``results``, each in ``ihp-sg13g2/lonket_sequencer/base``. Each stage
is reported on stderr as it starts, with the seconds since the start.

The script prints three figures, one a line as ``name = number``:

==================  ==================================================================================
Figure              Read from
==================  ==================================================================================
setup_slack_ns      the lower of ``slow.setup_slack_ns`` and ``fast.setup_slack_ns`` in the report
                    ``6_corner_slack.rpt``, recovery checks included
hold_slack_ns       the lower of ``slow.hold_slack_ns`` and ``fast.hold_slack_ns`` in the same report,
                    removal checks included
route_violations    ``detailedroute__route__drc_errors`` in the metrics ``5_2_route.json``, the count left
                    after the router's last iteration
==================  ==================================================================================

The corner report is written by ``flow/corner_slack.tcl`` at the end of the final report, from OpenSTA's worst slack
at each corner on the OpenRCX-extracted parasitics. The script exits with status 1 and prints the reason when make
fails, when the report or the metrics file is missing, when a line cannot be parsed, when a corner is absent, or when
a corner has no timed path (OpenSTA then gives a slack of about 1e30). It never prints a figure in those cases.

Settings
--------

==========================  ===================================  =====================================================
Variable                    Value                                Reason
==========================  ===================================  =====================================================
SYNTH_HDL_FRONTEND          slang                                The RTL is SystemVerilog.
CORNERS                     slow fast                            Repair and timing see both corners, where the
                                                                 stock flow would repair one.
SLOW_LIB_FILES              sg13g2_stdcell_slow_1p08V_125C.lib   The platform's slow Liberty.
FAST_LIB_FILES              sg13g2_stdcell_fast_1p32V_m40C.lib   The platform's fast Liberty.
HOLD_SLACK_MARGIN           0.1 ns                               Hold is repaired on estimated parasitics, so it is
                                                                 over-fixed a little.
DIE_AREA                    0 0 142.08 142.38                    The 20.16 um margin holds the platform's TopMetal
                                                                 power ring.
CORE_AREA                   20.16 20.16 121.92 122.22            101.76 by 102.06 um, its corner on both track grids.
CTS_CLUSTER_SIZE            8                                    Liberty's fanout limit of 8 binds the tree's leaves.
CTS_BUF_DISTANCE            100 um                               The same limit binds the root.
SKIP_CTS_REPAIR_TIMING      1                                    Timing is repaired in ``flow/post_cts.tcl`` instead.
POST_CTS_TCL                ``flow/post_cts.tcl``                Reads the constraints again with the tree built,
                                                                 then repairs timing and legalises.
MAKE_TRACKS                 ``flow/make_tracks.tcl``             Metal1 to Metal5 at 0.48 um in x and 0.42 um in y,
                                                                 on the cells' grid, which the platform's miss.
FASTROUTE_TCL               ``flow/fastroute.tcl``               Layer adjustment 0.3 on Metal2 to Metal5.
FILL_CELLS                  sg13g2_fill_8, _4, _2, _1            No decap cells among the fill.
POST_FINAL_REPORT_TCL       ``flow/corner_slack.tcl``            Writes the slack at each corner.
NUM_CORES                   2                                    The machine is shared.
==========================  ===================================  =====================================================

Constraints
-----------

=================================  ==============================================
Constraint                         Value
=================================  ==============================================
Clock ``clk``                      500 ns (2 MHz)
Clock uncertainty                  0.2 ns for setup, 0.05 ns for hold
Derate on cells and nets           0.95 early, 1.05 late
Input delay (all inputs but clk)   0 ns (min) to 100 ns (max)
Output delay                       0 ns (min) to 100 ns (max)
Driving cell on every input        sg13g2_buf_4
Load on every output               10 fF
=================================  ==============================================

The budgets describe a tester that changes the inputs within 100 ns after the clock edge and strobes the outputs
100 ns before the next one. An input delay of 0 ns is the strictest case for hold. The asynchronous reset ``rst_n``
carries the same budget, so its release is timed by recovery and removal checks, and ``test`` and ``ovl`` keep it
although each passes a two-flop synchroniser.

The budgets count from the mean clock arrival at the registers. The SDC sources ``/opt/signoff/sdc.tcl`` and takes
its clock reference from ``at_mean_arrival clk``, which is ``-clock clk`` before the tree and adds a
``-reference_pin`` once the tree is built. For that reason the post-tree script sets ``::clock_tree_built`` and
reads the SDC again before it repairs timing. ORFS has unset ``SDC_FILE`` by then, so ``config.mk`` passes the path
as ``LONKET_SDC`` as well.

Results
-------

These figures come from ``signoff sim -j 1 --out build/sim/flow signoff/lonket.toml flow`` on this machine, on the
sequencer with its overload input. The flow took 105 s (1 min 46 s for the whole command), of which detailed routing
took 52 s.

==================  ==========  ==========  ========  ===========
Figure              slow        fast        Printed   Limit
==================  ==========  ==========  ========  ===========
setup_slack_ns      396.8173    398.6127    396.8173  at least 0
hold_slack_ns       0.3107      0.1012      0.1012    at least 0
route_violations                                   0  at most 0
==================  ==========  ==========  ========  ===========

The worst setup path runs from ``strobe_count[1]`` to a ``codes_left`` register at slow, and it is set by the 100 ns
input budget. The worst hold path runs from ``code_count[0]`` to a ``codes_left`` register at fast. The routed block
holds 58 flip-flops and 466 cells, of which 17 are clock buffers and 95 are buffers that the flow added at the ports
and in repair. The cells cover 6795 um2 of the 10001 um2 core (68 %). The clock skew is 0.23 ns. The detailed router
left 114, 62, 39 and 0 violations after its four iterations.

The flow's own DRC and LVS targets are not run, and no timing sign-off other than the flow's own is made of the
sequencer. The flow extracts the parasitics once and uses them at both corners.
