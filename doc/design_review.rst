.. ======================================================================
.. design_review.rst         review findings and what covers them
.. ======================================================================

==========================
KISMA Design Review Table
==========================

1 Findings of the First Review
==============================

The findings below come from the review of the plan before any cell was
drawn. Each one is kept with the case that fails without the fix, its
severity, the fix taken, and the test or run that covers it. A row whose test belongs to a later part of
the work names that part, and the part stands in ``signoff/pending`` until
it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - In a block floorplanned on ``unithd`` with ``kisma_dh`` as an
       additional site, met1 follow-pins built on the double-height rows
       put VPWR on the cells' ground edges and short the supplies, and the
       filler stops with DPL-0002 on the empty ``unithd`` rows. With both
       kinds of row present, ``pdngen`` still reads the ``kisma_dh`` rows,
       and ``detailed_route`` reports no violation.
     - The ``kisma_dh`` rows are recorded and removed, the rails are built
       on the ``unithd`` rows alone, the ``unithd`` rows are removed and
       the ``kisma_dh`` rows recreated before taps, placement and filler.
       The flow checks the rail net at every placed cell's edges.
     - ``block/flow.tcl`` and its rail check; ``tests/test_block.py`` runs
       the check on drawn databases and on the flow with the rows left in
       place during ``pdngen``, which it stops. ``signoff`` ``routed``
       passes DRC and LVS of the streamed block (datasheet, section 7).
   * - R2
     - high
     - ``tapcell -distance 14`` staggers alternate rows, which leaves the
       first 27.6 um of those rows untapped and breaks LU.3 for a pFET
       near the core edge.
     - ``-distance 14`` is half the in-row pitch, and
       ``-endcap_master kisma__tap_1`` taps both ends of every row.
     - ``layout/tapspace.py`` and ``tests/test_tapspace.py`` (derivation
       in the datasheet, section 3); ``signoff`` ``routed`` passes Magic's
       full rules, latch-up rules included, on the test block.
   * - R3
     - high
     - At ss_n40C_0v40 a gate is about 230 times slower than at tt. A window
       scaled from tt ends before the output crosses 50 %, and the default
       6 ns vector step of ``signoff`` fails ``logic``.
     - Index grids and stop times from a delay measured per corner, a
       settle check that fails, and a ``step_ns`` above the slow delay.
     - The characteriser calibrates an FO4 stage per corner (200 times
       slower at ss than at tt) and fails an edge that does not settle
       within 1 % of its rail. ``tests/char.test`` holds the settle limit on
       both sides and a run that never crosses VDD/2; ``signoff`` ``arcs``
       re-simulates every corner's tables and ``logic`` runs with the
       Liberty step at tt, ss and ff and ``step_ns`` at sf and fs
       (datasheet, section 6.1). The flop's sessions take their windows
       from a calibration of the flop itself at each corner, and fail an
       edge or a search whose output does not settle; ``signoff``
       ``arcs`` re-simulates its delays, constraints, energy and leakage
       at tt, ss and ff, and ``logic`` passes at all five corners
       (datasheet, section 6.6).
   * - R4
     - high
     - The default gmin of 1e-12 S adds a current as large as a device's
       off current at ss_n40C_0v40, which hides the Schmitt hysteresis and
       halves the SNM of a NAND3 pair.
     - ``gmin=1e-16 abstol=1e-16`` once in ``[spice] options`` of
       ``signoff/kisma.toml``, read from there by every deck writer.
     - The option is in ``signoff/kisma.toml``, and the characteriser,
       the sizing study and the kit comparison read it from there.
       ``tests/test_char_check.py`` repeats inverter operating points at
       ss_n40C_0v40 at gmin 1e-18: the output at VDD/2 moves 0.010 mV
       (resolution 0.1 mV) and the leakage under abstol x VDD (datasheet,
       section 6.4). The same options hold ``klu``, because the default
       solver gave the NOR3's leakage near abstol 1.7 times higher than
       ``signoff``. The hysteresis bench runs with the same options, and
       ``kisma__stinv_1`` keeps 93.8 mV of hysteresis at ss_n40C_0v40
       (datasheet, section 8).
   * - R5
     - high
     - A clock-pin limit of 1.0 fF is below any static CMOS input.
     - The limit is 1.2 fF in the locked limits.
     - ``spec:clock_cap_dfrlc_1`` and a gate-charge hand calculation, with
       the clock pin bench (pending). The flop is drawn with one minimum
       inverter on CLK, which takes 0.730 fF at tt and 0.890 fF at
       ff_125C_0v40 on the schematic, with an ac cross-check within 0.1 %
       (datasheet, section 4.4). The drawn CLK wiring adds about 0.6 fF,
       which ``signoff/pending`` holds against the row.
   * - R6
     - high
     - At fs and 125 C a minimum pFET leaks more than a minimum nFET
       conducts, so pairs become monostable and latches lose a 0, outside
       the five corners that the datasheet covers.
     - The specified range is the five points; every row has stretch twins
       at -40 C, 125 C and 0.30 V that are printed and gate nothing.
     - Stretch rows in every ``signoff run``; ``make temperature`` with
       the study (pending). The hysteresis rows of ``kisma__stinv_1`` are
       the first to run: every temperature point keeps 40 mV, and at
       0.30 V the ff and fs points fall to 24.4 mV and 35.5 mV (datasheet,
       section 8). The flop's study shows the same case: at fs and 125 C
       its master loop has no second stable state and it cannot hold a 1
       (datasheet, section 4.4).
   * - R7
     - medium
     - Targets that wrote the committed views made ``rebuilt`` compare a
       file with itself.
     - Views are built under ``build/`` and copied by ``make views``.
     - ``signoff`` ``rebuilt`` on the LEF, Liberty and Verilog files.
       ``make test`` builds the views under ``build/`` and no longer runs
       ``make views``, which had copied each built LEF over its committed
       twin before ``rebuilt`` compared them.
   * - R8
     - medium
     - Pairing a whole Schmitt curve with the other cell counts hysteresis
       against the pair.
     - Each wing uses the branch that the Schmitt cell is on in that state.
     - The Schmitt sizing study builds each wing from the branch that the
       cell is on, and ``tests/test_schmitt_sizing.py`` holds, on
       piecewise-linear curves in ``tests/cases/schmitt_sizing``, that a
       curve with hysteresis paired with itself never scores below the
       same curve without it. The SNM tool's own case comes with the tool
       (pending).
   * - R9
     - medium
     - At ss_n40C_0v40 the far input of a NAND3 stack scores lower than
       the nearest one, against the reference paper's order.
     - The far-input fault is caught structurally, and the SNM change is a
       score per corner.
     - ``snm/nearest.py`` finds the input whose stack device has a drain
       on the output from the netlist, and ``tests/test_nearest.py`` fails
       NAND3 and NOR3 netlists with that device moved to the far end. The
       sizing study and the kit comparison switch the input it finds. The
       harness fault and ``make study`` come with the SNM tool (pending).
   * - R10
     - medium
     - On two cores the run grows past the budget, and one deck per row
       loads the models hundreds of times.
     - One deck per corner for all pairs, one ngspice session per cell and
       corner, and a measured two-core time.
     - One ngspice session per cell and corner, side by side under
       ``make -j``, and the flop's searches in one session per arc and
       corner. CI log times and ``taskset -c 0,1`` runs, in the
       datasheet, sections 6.5, 6.6 and 9.
   * - R11
     - low
     - A down-sweep ends slightly below 0 V and a 0.7 mV step ends short of
       0.30 V, so a strict span check refuses good files.
     - Span checked within half a step.
     - SNM tool tests on both files, with the SNM tool (pending).

2 Cases of the Second Review
============================

A second reading of the plan raised four cases. Each was checked against
the design as it stands, with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Case
     - Failing case
     - Disposition
     - Covered by
   * - S1
     - A double-height cell of two sites is already larger than the kit's
       three-site inverter, NAND2 and NOR2, and no check fails when a cell
       misses the kit's area, delay or energy.
     - Held. On extracted netlists ``kisma__inv_1`` is 36 times faster
       than ``sky130_fd_sc_hd__inv_1`` at tt but takes 3.01 fJ against
       1.42 fJ per FO4 cycle, and ``kisma__nand3_1`` and ``kisma__nor3_1``
       are faster and take 18 to 26 % less energy than their kit cells at
       tt. All three lose on area (7.51 um2 against 3.75 um2, and
       12.51 um2 against 5.00 um2) and on leakage. A single-height
       template is a change of plan, so the case stays open.
     - ``make compare`` (``compare/kit_compare.py`` on the extracted
       netlists of both sides at tt and ss); the ``compare:`` rows of
       ``signoff/pending`` for every figure lost; datasheet, section 5.
   * - S2
     - The master and slave loops of the flop have no noise margin row and
       are not in the mismatch runs.
     - Each loop keeps the pair margin with every device at 0.42 um by
       0.22 um pFETs inside the latches.
     - A design check in ``study/sizing/flop.py`` forces the storage nets
       of a copy of the schematic in each holding phase. The chosen sizing
       keeps at least 0.168 VDD (slave loop at fs), and the candidates with
       0.15 um clear or gate pFETs fall to 0.000 and 0.027 VDD there
       (datasheet, section 4.4). The signed rows come with the loop bench
       (``benches:flop_loop_mec`` in ``signoff/pending``). The flop's held
       states under mismatch are run by ``benches/mismatch.py`` in
       ``tests/test_mismatch.py`` and in the study's mismatch screen.
   * - S3
     - The macro has no Liberty, so a hold race at DIN against a user's flop
       on the same clock goes unseen.
     - Held for the plan; the macro is not built yet.
     - ``tools:macro_liberty`` in ``signoff/pending``.
   * - S4
     - The library has no buffer, so clock tree synthesis and hold repair
       cannot run, and the test block skips them.
     - Held for the plan; the buffers and the block are not built yet.
     - ``cells:kisma__buf_2``, ``cells:kisma__buf_4`` and
       ``tools:block_timing`` in ``signoff/pending``.

3 Findings of the Third Review
==============================

The third review read the changes made for S1 to S4. Its findings and
their coverage are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - high
     - Design repair ran before any buffer existed and stops with
       RSZ-0022, and the buffers that clock tree synthesis inserts were
       never legalised.
     - Repair moves to the clock tree step, after the buffers exist, with
       detailed placement after it.
     - ``block/flow.tcl`` runs no repair command, and ``signoff``
       ``routed`` passes. Repair and clock tree synthesis come with the
       buffers (``tools:block_timing`` is pending).
   * - T2
     - high
     - sf and fs have no Liberty, so ``signoff`` would step the logic
       vectors at 6 ns.
     - ``step_ns`` above the slowest delay at those corners.
     - ``[library] step_ns`` of 200 us in ``signoff/kisma.toml``, against
       a slowest FO4 delay of 30.2 us (``kisma__nand3_1`` falling at fs;
       datasheet, section 4.2) and 29.6 us for ``kisma__stinv_1`` falling
       at fs (section 4.3); ``signoff`` ``logic`` passes at sf and fs for
       every cell. The flop sets ``step_ns`` to 50 us, above its slowest
       delay of 28.8 us at sf and fs, and passes ``logic`` there; at tt,
       ss and ff its Liberty sets the step (datasheet, section 2.1). The
       macro sets its own when it is built (pending).
   * - T3
     - high
     - No release could be cut while comparison rows stood for cells that
       have no kit cell of their function.
     - Comparison rows only where the kit cell has the same function and
       drive.
     - ``compare`` rows in ``signoff/pending``. ``kisma__stinv_1`` is set
       against the kit's inverter in ``make compare`` and the datasheet,
       section 5, and has no ``compare`` row.
   * - T4
     - medium
     - The kit's dfrtp_1 was given as 25 sites, where its LEF gives 20
       sites and 25.0 um2.
     - The flop must fit in 9 double-height sites.
     - ``compare/kit_compare.py`` reads every kit cell's size from the
       kit's LEF and fails on a missing macro or a garbled SIZE
       (``tests/test_compare.py``). The drawn flop takes 13 sites
       (32.53 um2) against 25.0 um2, which misses the nine sites and
       stands as ``compare:kisma__dfrlc_1:area`` in ``signoff/pending``.
   * - T5
     - medium
     - The budget summed past 60 minutes on two cores.
     - One-dimensional macro tables, seeded bisections and measured
       two-core times.
     - Two-core times in each closing note and in the datasheet,
       sections 6.6 and 9. The flop's constraint searches run one ngspice
       session per arc and corner, on three slew points per axis, and
       its characterisation time per corner is measured on eight cores
       and under ``taskset -c 0,1``.

4 Findings of the Fourth Review
===============================

The fourth review read the plan's changes for Liberty ranges, the test
block's supply connections and timing, the antenna diode, the area floor
of three-input gates and the energy at a slow clock. Its findings and
their coverage are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - U1
     - high
     - With only the inverter, NAND3, NOR3, flop and tie cells,
       ``abc -liberty`` stops with status B, so a mapped RTL block would
       not route.
     - The block stays a structural netlist until ``kisma__nand2_1``,
       ``kisma__nor2_1`` and ``kisma__buf_2`` exist.
     - ``block/netlist.tcl`` writes the structural block, and ``signoff``
       ``routed`` passes on it (datasheet, section 7). The RTL block
       stands as ``tools:block_rtl`` in ``signoff/pending``.
   * - U2
     - high
     - A single DC source in one storage net flips a loop at a larger
       offset than its MEC, so a correct bench would fail that check.
     - The second method is two equal opposing DC sources, one in each
       storage net, within two sweep steps of MEC.
     - The SNM bench and the loop bench, which are not built yet
       (``tools:snm`` and ``benches:flop_loop_mec`` in
       ``signoff/pending``).
   * - U3
     - medium
     - A hand figure of clock-pin charge from strong-inversion gate
       capacitance lies closer to a doubled charge than to the right one.
     - The second method is the ``.ac`` input capacitance of CLK over DC
       bias points, integrated over the swing, within 10 %.
     - The clock-pin bench, with the flop (``kisma:spec:clock_cap_dfrlc_1``
       in ``signoff/pending``).
   * - U4
     - medium
     - Committed MEC values of the clean harness move with every
       resizing, so the far-input fault test would fail on a clean copy.
     - The far-input fault is caught structurally, and the MEC shift is a
       score per pair and corner.
     - ``snm/nearest.py`` and ``tests/test_nearest.py``, which now also
       hold a Schmitt cell whose two stacks are driven by different
       inputs. The harness fault comes with the SNM harness
       (``faults:harness_far_input`` in ``signoff/pending``).
   * - U5
     - medium
     - Area at the double-height floor and the LVT leakage can never beat
       the kit, so no release could be cut while rows stood for them.
     - Figures that the template or the devices fix are reported with
       their cause. The targets are area at the floor and delay, FO4
       energy and energy per cycle at 10 kHz with an activity of 0.1.
     - The datasheet, section 5, gives the cause of each lost area and
       leakage. The ``compare`` rows of ``signoff/pending`` still hold the
       inverter's area and the three gates' leakage, and no energy at
       10 kHz is computed yet. Both wait for the energy and area pass of
       the three gates.

5 Findings of the Fifth Review
==============================

The fifth review read the plan's changes for the flop's CLK net and
output stage, the clock-pin bench's second method and the clock energy
bench. Its findings and their coverage are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - high
     - ``char::flop_roles`` refuses a flop without a clear, so the kit's
       dfxtp_1 chain had no CLK to Q and the energy bench no period.
     - ``char/`` starts a flop without a clear by clocking the wanted
       level in over two cycles.
     - The clock energy bench and its tcltest case, which are not built
       yet (``tools:energy`` in ``signoff/pending``).
   * - V2
     - medium
     - At ss_n40C_0v40 the kit's dfrtp_1 never captures a 1 and dfxtp_1
       takes 0.83 s, so a bound would report a failure as slowness.
     - The comparison reports the kit flop's failure there.
     - The flop table of ``make compare``, not built yet
       (``tools:compare`` in ``signoff/pending``).
   * - V3
     - medium
     - The ``.ac`` second method of the clock-pin bench at 1 kHz reads
       22 % low at ss_n40C_0v40.
     - ``.ac`` at 1 mHz, repeated at 10 mHz within 0.5 %.
     - The clock-pin bench, not built yet
       (``kisma:spec:clock_cap_dfrlc_1`` in ``signoff/pending``).
   * - V4
     - low
     - The flop's 13 pFETs cannot fit nine sites.
     - Ten sites for the present circuit, nine only with fewer or shorter
       pFETs.
     - The flop's LEF size and ``compare:kisma__dfrlc_1:area`` in
       ``signoff/pending`` (13 sites as drawn).

6 Findings of the Review of the Stage-3 Cells
=============================================

The sixth review read the plan's changes for the two-input gates, the
drive cells, the clock spine and the Schmitt NAND2. None of these cells
is drawn yet, so every finding is covered by a part that stands in
``signoff/pending``, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - high
     - Schmitt NAND2 copies in the hysteresis deck make the sweeps at fs
       chatter, so the Schmitt inverter's row fails as well.
     - Each input of the Schmitt NAND2 in a deck of its own.
     - ``kisma:spec:hysteresis_stnand2_1`` and
       ``cells:kisma__stnand2_1``.
   * - W2
     - medium
     - A drive defined on both edges copies the inverter's edge ratio
       into the clock spine.
     - Drive N is N times the weaker-edge current on each edge, and the
       spine is sized for its own balance.
     - ``cells:kisma__inv_4``, ``cells:kisma__buf_2`` and
       ``cells:kisma__buf_4``.
   * - W3
     - medium
     - OpenROAD takes ``kisma__stinv_1`` for an equivalent of
       ``kisma__inv_1`` and repair may swap them.
     - ``set_dont_use`` and ``set_dont_touch`` on the Schmitt cells, and a
       check that each keeps its cell.
     - ``tools:block_rtl`` and ``tools:block_timing``.
   * - W4
     - low
     - The sizing study's length grid cannot reach the 0.19 um pFETs of
       the two-input gates.
     - The grid gains 0.17 and 0.19 um.
     - ``cells:kisma__nand2_1`` and ``cells:kisma__nor2_1``.
   * - W5
     - low
     - ``snm/nearest.py`` refuses the Schmitt NAND2.
     - The nearest input is the one common to every network on the
       output.
     - ``cells:kisma__stnand2_1``.

7 Findings of the Review of the Clock Spine and the Antenna Diode
=================================================================

The seventh review read the plan's changes for the antenna diode, its
specification row and the clock spine's sizing. Neither cell is drawn
yet, and the rows below name the pending parts that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - X1
     - high
     - A diode of the kit's size leaks 42.9 pA at 125 C, over the 20 pA
       row.
     - A one-contact junction, 16.8 pA at 125 C.
     - ``kisma:spec:diode_leak_diode_2`` and ``cells:kisma__diode_2``.
   * - X2
     - high
     - Under the lvtn band Magic extracts the junction as the ``_lvt``
       diode, so LVS against the plain device fails.
     - The schematic names the ``_lvt`` device.
     - ``signoff`` ``lvs`` of ``cells:kisma__diode_2``.
   * - X3
     - high
     - ``repair_antennas -diode_cell`` is no flag, and after routing the
       fillers leave no site for a diode.
     - Fillers removed, repair, routing, fillers again, and a block net
       that violates.
     - ``tools:block_rtl``, with ``cells:kisma__diode_2``.
   * - X4
     - medium
     - A spine of 1.28/0.15 um pFET fingers keeps only 65.5 mV with the
       Schmitt receiver at fs.
     - Five 2.36/0.15 um pFET fingers, 72.8 mV.
     - ``cells:kisma__inv_4``.
   * - X5
     - low
     - A hand check of the diode by area alone reads 2.2 times low.
     - Area and perimeter terms scaled from 30 C, plus gmin.
     - The diode bench, with ``cells:kisma__diode_2``.

8 Findings after the Reviews
============================

The findings below were raised on the built cells. Their failing cases,
fixes and coverage are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - Under mismatch at fs, 0.15 um clock and output pFETs left clkn,
       clkp or Q off its rail in 18 of 30 flops.
     - 0.18 um clock pFETs, 0.20 um output pFET.
     - ``tests/test_mismatch.py``; the sizing study's mismatch screen.
   * - F2
     - medium
     - The characteriser's time step followed the window, not the edge:
       nor3_1's ss fall transition read 13.7 % long, the flop's D
       capacitance 11.8 % low.
     - Ramps in 20 segments; the step fits the output edge.
     - ``tests/test_resim.py``; ``tests/test_char_step.py``.
   * - F3
     - medium
     - README and datasheet named no specified conditions, though the
       extracted NAND3 and flop fail at fs and 125 C, and at 0.30 V.
     - Both state the five corners and the failures outside them.
     - ``signoff run signoff/outside.toml --only logic``.
