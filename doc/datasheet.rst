.. ======================================================================
.. datasheet.rst             KISMA cell library datasheet
.. ======================================================================

====================
KISMA Cell Library
====================

The library is specified at five corners, all at 0.40 V: tt 25 C, ss
-40 C, ff 125 C, sf 25 C and fs 25 C. No supply tolerance and no other
temperature is specified. 0.30 V is a target of later work and is not
specified.

Outside these corners the cells can fail. ``signoff run
signoff/outside.toml --only logic`` at commit 1dd507e adds three corners
to the library's configuration and walks each cell's function on its
extracted netlist there, as ``logic`` does at the five:

- At fs and 125 C the flop cannot take a 1 (Q stays at 13 mV after CLK
  rises with D high), and ``kisma__nand3_1`` with every input high gives
  0.328 V where its function gives 0.
- At fs and 100 C ``kisma__nand3_1`` with every input high gives 0.074 V,
  past the 0.04 V that ``logic`` allows. The flop follows its function.
- At fs and 0.30 V the flop cannot take a 1, and ``kisma__nand3_1`` with
  every input high gives 0.227 V.

The other cells follow their functions at all three.

1 Cell Template
===============

Every cell spans two 2.72 um rows. The lower row is upright and the upper
row is mirrored, so the n-well is one band about VPWR and both outer edges
are ground. The implant bands meet at the same heights in every cell, so any
two cells abut in any flip. The values below are those of
``layout/template.tcl``, where each one is derived from the kit rule that it
serves.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Feature
     - Value
   * - Site
     - ``kisma_dh``, 0.46 x 5.44 um, CLASS CORE, SYMMETRY X
   * - Width
     - whole number of sites
   * - VGND rails
     - met1, 0.48 um, centred on y = 0 and y = 5.44
   * - VPWR rail
     - met1, 0.48 um, centred on y = 2.72
   * - Rail stitching
     - li1 (0.17 um) under each rail, mcon on a 0.46 um pitch; a signal
       that crosses VPWR on li1 opens a gap in the li1 rail
   * - N-well
     - y = 1.36 to 4.08 um, 0.19 um past both sides
   * - nsdm and lvtn bands
     - y = 0 to 1.20 um and 4.24 to 5.44 um, edge to edge
   * - psdm band
     - y = 1.20 to 4.24 um, edge to edge
   * - nFET diffusion
     - y = 0.235 to 1.02 um in the lower row (mirrored in the upper row)
   * - Cell boundary
     - areaid.standardc (81/4) over the whole outline
   * - Body pins
     - VPB on the n-well, VNB on the substrate, tied only by the tap

The tap cell swaps the implants about its contacts. It keeps nsdm in its
outer 0.38 um, as the logic cells do, and its psdm runs from 0.38 um to
1.58 um, which overlaps the logic cells' psdm band and clears their nsdm
band by nsd.1 (0.38 um). No corner of its implants can then meet a corner
of a neighbour's implant of the same kind, in its own row or in the next.

2 Cells
=======

The cells built so far are listed below. Areas are those that
``signoff`` reports for the drawn layouts.

.. list-table::
   :header-rows: 1
   :widths: 20 8 12 40

   * - Cell
     - Sites
     - Area (um2)
     - Contents
   * - ``kisma__tap_1``
     - 1
     - 2.50
     - p-taps in both nFET bands, n-tap under VPWR
   * - ``kisma__tie_1``
     - 3
     - 7.51
     - HI and LO from a cross-coupled pair, nFET 0.42/0.15 and
       pFET 0.42/0.15, so no gate is tied to a rail
   * - ``kisma__fill_1``, ``_2``, ``_4``, ``_8``
     - 1, 2, 4, 8
     - 2.50 per site
     - rails, well and bands only
   * - ``kisma__inv_1``
     - 3
     - 7.51
     - two ``nfet_01v8_lvt`` fingers of 0.785/0.15 (one per row) and one
       ``pfet_01v8`` of 1.28/0.15 about VPWR, on one poly line
   * - ``kisma__nand3_1``
     - 5
     - 12.51
     - a stack of three ``nfet_01v8_lvt`` of 0.42/0.15 in the lower row and
       three ``pfet_01v8`` of 0.50/0.22 in parallel about VPWR
   * - ``kisma__nor3_1``
     - 5
     - 12.51
     - three ``nfet_01v8_lvt`` of 0.50/0.30 in parallel in the lower row and
       a stack of three ``pfet_01v8`` of 0.42/0.15 about VPWR
   * - ``kisma__stinv_1``
     - 5
     - 12.51
     - six-transistor Schmitt inverter, every device 0.42/0.15: the two A
       stacks in the lower half and the two feedback devices in the upper
       half
   * - ``kisma__dfrlc_1``
     - 13
     - 32.53
     - master-slave flop with active-low clear, 26 devices of 0.42 um
       width: clock inverters and master in the lower half, slave and
       output inverter in the upper half (section 2.1)

Both gates keep their devices in the lower row and the VPWR band and
contact their inputs in the upper row. The lengthened devices set the
gate pitch, and with it the width of five sites (section 4.2). The kit's
``sky130_fd_sc_hd__nand3_1`` and ``__nor3_1`` take 5.00 um2 each. The
inputs are named in stack order, so that A is the input nearest the
output in both gates. ``snm/nearest.py`` finds that input from the
netlist's topology, and ``tests/test_nearest.py`` holds each schematic
and extracted netlist to it.

.. list-table::
   :header-rows: 1
   :widths: 10 12 39 39

   * - Pin
     - Direction
     - ``kisma__nand3_1``
     - ``kisma__nor3_1``
   * - A
     - input
     - nFET with its drain on Y, nearest the output
     - pFET with its drain on Y, nearest the output
   * - B
     - input
     - middle nFET of the stack
     - middle pFET of the stack
   * - C
     - input
     - nFET with its source on VGND
     - pFET with its source on VPWR
   * - Y
     - output
     - !(A & B & C)
     - !(A | B | C)
   * - VPWR, VGND, VPB, VNB
     - inout
     - supply, ground, n-well and substrate
     - supply, ground, n-well and substrate

``kisma__stinv_1`` is an inverter with hysteresis, for slow or noisy
inputs such as the raw clock of the sample pipeline. Each A stack holds
two devices in series, and a feedback device gated by Y ties the middle
node of each stack to the opposite rail. While Y is high the feedback
nFET holds the middle of the nFET stack up, so the input must rise further
before Y falls, and the feedback pFET does the same for a falling input.
Its devices are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 16 12 12 12 38

   * - Device
     - Model
     - Drain
     - Gate
     - Source
     - Place in the layout
   * - XN0
     - ``nfet_01v8_lvt``
     - nmid
     - A
     - VGND
     - lower row
   * - XN1
     - ``nfet_01v8_lvt``
     - Y
     - A
     - nmid
     - lower row, nearest the output
   * - XNF
     - ``nfet_01v8_lvt``
     - VPWR
     - Y
     - nmid
     - upper row
   * - XP0
     - ``pfet_01v8``
     - pmid
     - A
     - VPWR
     - below VPWR, one column right of the nFET stack
   * - XP1
     - ``pfet_01v8``
     - Y
     - A
     - pmid
     - below VPWR, nearest the output
   * - XPF
     - ``pfet_01v8``
     - VGND
     - Y
     - pmid
     - above VPWR

Every net runs on a straight li1 column, and nmid, Y and pmid cross VPWR
through gaps in the rail's li1. One poly bar between the stacks joins the
four A gates and carries the A contact, and a second bar between the
feedback devices joins their gates to Y's column. The pFET stack sits one
column to the right of the nFET stack so that nmid can climb past it,
which is what makes the cell five sites wide. The pins are A (input, li1,
0.17 x 1.69 um over VGND's column) and Y (output, li1, the column from
the nFET stack to the feedback gate contact), with the supplies as in the
other cells.

2.1 Flop
--------

``kisma__dfrlc_1`` is a static master-slave flop that captures D on the
rising edge of CLK and clears Q asynchronously while RESET_B is low. CLK
drives one inverter, whose output clkn drives a second inverter for
clkp, so the CLK pin sees two gates and nothing else. The master is
open while CLK is low. Its input gate passes D to m1, a NAND of m1 and
RESET_B drives m2, and an inverter of m2 closes the loop back to m1
through a feedback gate that conducts only while CLK is high. The slave
is open while CLK is high. Its input gate passes m2 to s1, an inverter
drives s2, and a NAND of s2 and RESET_B closes the loop to s1 through a
feedback gate that conducts only while CLK is low. In each latch the
input gate and the feedback gate are never on together, so no gate
drives against a keeper. Q is an inverter of s1, which keeps the load on
Q out of the slave loop.

RESET_B enters both NANDs. With the clock low the slave holds, and its
NAND drives s1 high through the open feedback gate while the master NAND
holds m2 high. With the clock high the slave is open to m2, which the
master NAND holds high. Either way s1 is high and Q low, and releasing
RESET_B at either clock level leaves both loops in the cleared state
with no race between them.

The pins are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - clock, rising edge active; li1 over the A inverter's contact,
       0.17 x 0.44 um
   * - D
     - input
     - data; li1 column beside the master input gate
   * - RESET_B
     - input
     - asynchronous clear of Q, active low; li1 in the upper half
   * - Q
     - output
     - li1 column of the output inverter's drains
   * - VPWR, VGND
     - supply
     - met1 rails as in every cell

Every device is 0.42 um wide and every nFET is 0.15 um long. Every pFET
inside the two latches and the output pFET are 0.20 um long, and the
pFETs of both clock inverters are 0.18 um long. At fs a 0.15 um pFET that
is off leaks about as much as a stack of two 0.42 um nFETs carries, so
with short pFETs the master NAND could not pull m2 below 0.36 V, and
under the kit's mismatch the clock inverters and the output inverter
left clkn, clkp or Q off its rail in most flops. The longer pFET also
centres each latch stage's switching point between sf and fs, which is
what gives the loops their margin with every nFET at the minimum width.
The clock pFETs stop at 0.18 um. With 0.20 um the second inverter raises
clkp so late at fs that, under mismatch, the master of some flops loses
a 1 on the rising edge. Section 4.4 gives the study behind these lengths.

The lower half holds the clock inverters and the master, and the upper
half holds the slave and the output inverter. The master input gate and
feedback gate are placed so that each poly column carries one clock
phase, clkn on one and clkp on the other, and each column runs on
through the upper half, where it carries the same phase for the slave's
gates. m2 and RESET_B reach the upper half on the poly of the lower gates
that they drive, through a space left in the upper pFET row. The cell is
13 sites (32.53 um2), against 20 single-height sites (25.0 um2) for the
kit's ``sky130_fd_sc_hd__dfrtp_1``, so it misses the nine-site target of
section 5 and stands in ``signoff/pending``.

``signoff`` ``logic`` walks the states of the flop's Liberty function at
all five corners, 54 steps at the Liberty corners and 96 at sf and fs,
and the extracted flop follows the model at every step. At tt, ss and ff
the vector step follows from the Liberty's slowest delay. At sf and fs,
which have no Liberty, it is the flop's ``step_ns`` of 50 us, above its
slowest delay there (section 6.6). A longer step would not be safer.
``signoff`` measures the energy of an edge over a window that grows with
the step and subtracts the leakage of the state after the edge, and at
ff_125C_0v40 the flop's leakage differs by up to 1.6 nW between states, so
a step of milliseconds buries the 3.4 fJ of a CLK to Q pair in that
difference.

The timing arcs, constraints, pin capacitance, energy and leakage of the
flop are in the Liberty at all three Liberty corners (section 6.6), and
the Verilog model's ``specify`` block takes its delays and timing checks
from the typical Liberty.

3 Tap Spacing
=============

The latch-up rules LU.2 and LU.3 require every n-diffusion to lie within
15 um of a p-tap contact and every p-diffusion within 15 um of an n-tap
contact. Each ``kisma_dh`` row has its own n-well, so a row's pFETs are
tapped only by the taps of that row. With taps at an in-row pitch P, the
farthest diffusion lies P/2 from the nearest tap contacts horizontally, and
its distance to the contact is

    d = sqrt((P/2 - w/2)^2 + dy^2)

where w is the width of the contact (0.17 um) and dy is the largest
vertical distance from a diffusion of a cell to the nearest contact of the
other type in the tap. ``layout/tapspace.py`` measures dy on the drawn GDS
of every cell. The table gives its output for ``make tapspace`` at commit
187e768.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15

   * - Cell
     - dy, n-diffusion (um)
     - dy, p-diffusion (um)
   * - ``kisma__inv_1``
     - 0.440
     - 0.215
   * - ``kisma__nand3_1``, ``kisma__nor3_1``
     - 0.440
     - 0.085
   * - ``kisma__stinv_1``
     - 0.440
     - 0.755
   * - ``kisma__tie_1``
     - 0.440
     - 0.495
   * - fill cells
     - none
     - none

The worst dy is 0.755 um, from the feedback pFET of the Schmitt
inverter, which sits at the top of the well. The largest pitch that meets
the rules is then 30.13 um, or 65 sites (29.90 um). ``tapcell -distance
14`` places taps at an in-row pitch of 28 um rounded down to whole sites,
which is 60 sites (27.60 um), because ``-distance`` is half the in-row
pitch. At that pitch d is 13.74 um, which leaves 1.26 um of margin. The architecture's estimate of
dy (about 2.2 um) assumed a tap only under the rails, and the drawn tap
reaches the nFET bands and the middle of the well, so the margin is larger
than the 0.9 um first estimated.

Alternate rows start their taps half a pitch in, so ``-endcap_master
kisma__tap_1`` also places a tap at both ends of every row. The routed block
is the final check, with Magic's full rules, and comes with the test block.

4 Sizing
========

4.1 Inverter
------------

At 0.40 V both devices are in weak inversion, and the skewed corners move
the switching point far from mid-supply. In the fs section of the kit's
models the lvt nFET is the weak device, so fs sets the sizing. The noise
margin at fs grows with nFET width, and the pFET width hardly matters above
1.28 um. ``kisma__inv_1`` therefore has two nFET fingers of 0.785 um, the
widest that a row holds, and one pFET of 1.28 um. The table gives the
switching point and the MEC noise margin of two inverters back to back,
from ``$PYTHON_EXE study/sizing/dc_check.py kisma__inv_1`` at commit
8c103f9 (``study/sizing/inv_1_check.md``), for the schematic and for the
netlist that ``signoff extract`` writes. The figures are unchanged from
the first run of this check at commit d747d77.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 14 14 14 14 12

   * - Corner
     - Temp (C)
     - VDD (V)
     - VM sch. (mV)
     - VM ext. (mV)
     - MEC sch. (mV)
     - MEC ext. (mV)
     - MEC / VDD
   * - tt
     - 25
     - 0.40
     - 226.0
     - 226.0
     - 141.6
     - 141.6
     - 0.354
   * - ss
     - -40
     - 0.40
     - 195.6
     - 196.8
     - 157.9
     - 159.9
     - 0.395
   * - ff
     - 125
     - 0.40
     - 254.4
     - 254.4
     - 111.4
     - 111.4
     - 0.278
   * - sf
     - 25
     - 0.40
     - 144.6
     - 144.6
     - 122.1
     - 122.1
     - 0.305
   * - fs
     - 25
     - 0.40
     - 307.2
     - 307.2
     - 76.4
     - 76.4
     - 0.191
   * - tt (stretch)
     - 25
     - 0.30
     - 178.4
     - 178.4
     - 95.4
     - 95.4
     - 0.318

Every 0.40 V corner meets the 0.15 VDD limit, with 16 mV to spare at fs.
The MEC is computed by ``study/sizing/mec.py`` and repeated by a direct
square search in the same run, which must agree within 0.5 mV. These
figures are study figures. The specification row ``snm_inv_inv`` is judged
by ``signoff`` once the SNM bench exists.

4.2 NAND3 and NOR3
------------------

The two gates are sized for the smallest total device width, counted as
the sum of W x L / 0.15 um over every device, at which each of their five
pairs (with itself, with the other gate and with ``kisma__inv_1``) keeps
an MEC of 0.15 VDD plus 10 mV (70 mV) at fs and sf and 0.15 VDD at tt, ss
and ff. Energy follows width, while the FO4 delay barely moves. Each
curve is a DC sweep of the gate with its nearest input switched and the
other inputs at the non-controlling level. The study swept 1386 NAND3 and
1716 NOR3 schematics over the families that the template can draw, fs
and sf first, in ``$PYTHON_EXE study/sizing/dc_sizing.py kisma__nand3_1
kisma__nor3_1`` at commit d3d5285, repeated with the same figures at
commit cd6a95a (``study/sizing/gates_dc.md``).

No sizing at the minimum length meets the rule. In the fs models a
minimum-length pFET is much stronger than a longer one, so with 0.15 um
pFETs the best NAND3 keeps 40.5 mV in its worst pair with one nFET stack
and 61.3 mV with two stacks in parallel. A longer channel on the strong
device moves the switching point down. The chosen sizes lengthen the
NAND3 pFETs to 0.22 um and the NOR3 nFETs to 0.30 um, and keep every
other device at the minimum width.

.. list-table::
   :header-rows: 1
   :widths: 20 30 30 10 10

   * - Cell
     - nFETs, W/L (um)
     - pFETs, W/L (um)
     - Sites
     - Width (um)
   * - ``kisma__nand3_1``
     - three in series, 0.42/0.15
     - three in parallel, 0.50/0.22
     - 5
     - 3.46
   * - ``kisma__nor3_1``
     - three in parallel, 0.50/0.30
     - three in series, 0.42/0.15
     - 5
     - 4.26

The table gives the MEC of each pair at the five corners, from the
schematics. The limit is 60 mV at tt, ss and ff and 70 mV at sf and fs.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 12 12

   * - Pair
     - tt (mV)
     - ss (mV)
     - ff (mV)
     - sf (mV)
     - fs (mV)
   * - nand3_nand3
     - 157.2
     - 147.9
     - 139.9
     - 77.5
     - 84.2
   * - nor3_nor3
     - 154.6
     - 164.3
     - 120.6
     - 110.1
     - 72.5
   * - nand3_nor3
     - 142.9
     - 144.1
     - 110.5
     - 76.0
     - 71.6
   * - inv_nand3
     - 132.8
     - 146.3
     - 102.5
     - 73.9
     - 76.2
   * - inv_nor3
     - 143.2
     - 155.6
     - 113.3
     - 107.7
     - 71.7

``$PYTHON_EXE study/sizing/dc_check.py kisma__nand3_1 kisma__nor3_1``
at commit 3518de1 repeats each gate paired with itself on its extracted
netlist (``nand3_1_check.md`` and ``nor3_1_check.md``). The MEC at tt, ff, sf and
fs is within 0.1 mV of the schematic's, and at ss the drawn junctions
raise it by 15.6 mV (NAND3) and 3.3 mV (NOR3).

Every pair keeps 0.15 VDD at every corner, so no pair of these cells
stands in ``signoff/pending`` for its margin, and the ``snm_`` rows wait
only for the SNM bench. The stretch points gate nothing. At 0.30 V the
pairs keep 0.18 VDD at ss and ff but only 0.094 VDD at sf and 0.015 VDD
at fs, and at fs and 125 C the NAND3 pairs have no margin at all, which
is the case of finding R6. The full stretch table is in
``gates_dc.md``.

The best four-site pair (0.15 um devices only) reaches 40.5 mV at fs with
15.57 um of width, so five sites are the price of the margin. The chosen
pair takes 0.70 fJ (NAND3) and 0.81 fJ (NOR3) per FO4 cycle at tt as
schematics, against 1.96 fJ and 1.63 fJ for the best four-site pair.

The slowest FO4 delays at the corners without Liberty set the vector
step of ``signoff`` ``logic``. From ``compare/kit_compare.py --corner
sf_025C_0v40 --corner fs_025C_0v40 --side kisma`` on the extracted
netlists, the slower edge is 1.7 us (inv_1), 17.1 us (nand3_1) and
15.1 us (nor3_1) at sf and 2.4 us, 30.2 us and 0.77 us at fs, well under
the ``step_ns`` of 200 us.

4.3 Schmitt Inverter
--------------------

``kisma__stinv_1`` is sized by the same rule as the gates, with its
hysteresis as a further figure. The hysteresis H is the rising switching
point V+ less the falling one V-, each taken where the output crosses
VDD/2, and it must be at least 40 mV, plus a margin of 10 mV in the study,
at all five corners. The MEC of the pairs stinv-stinv and stinv-inv (with
``kisma__inv_1`` as drawn) must be at least 0.15 VDD, and 0.15 VDD plus
10 mV at fs and sf. Each wing of a butterfly uses the branch that the
Schmitt cell is on in that state (the branch traced while its input rises
where its input is low, and the other where it is high), so the
hysteresis counts for the pair and never against it. Of the sizings that
meet the rule, the one with the smallest total width is chosen.

The study swept 81 schematics, three widths for each of the four device
groups (stack nFETs, feedback nFET, stack pFETs, feedback pFET) over the
range that the layout allows, in ``$PYTHON_EXE study/sizing/schmitt.py
kisma__stinv_1`` at commit 32d7711 (``study/sizing/stinv_1_dc.md``). The
minimum sizing, every device 0.42/0.15 um and 2.52 um in all, meets the
rule and is chosen. Wider stack devices lower the hysteresis at ff, and
wider feedback devices raise it for more width. The table gives the chosen
sizing at the five corners, from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 18 18

   * - Corner
     - V+ (mV)
     - V- (mV)
     - H (mV)
     - stinv-stinv (mV)
     - stinv-inv (mV)
   * - tt
     - 274.7
     - 193.8
     - 81.0
     - 204.6
     - 156.7
   * - ss
     - 256.7
     - 173.3
     - 83.4
     - 204.7
     - 161.3
   * - ff
     - 279.7
     - 226.8
     - 52.9
     - 166.6
     - 118.0
   * - sf
     - 185.2
     - 102.3
     - 83.0
     - 184.5
     - 129.5
   * - fs
     - 355.7
     - 286.3
     - 69.5
     - 112.8
     - 76.9

The least margin is the hysteresis at ff, 2.9 mV above the 50 mV of the
rule, and stinv-inv at fs keeps 6.9 mV over its 70 mV. A 0.60 um feedback
nFET would raise H at ff to 57.4 mV for 0.18 um more width. Of the
stretch points only fs at 125 C misses, with 43.9 mV of hysteresis and a
stinv-inv MEC of 0.088 VDD, the case of finding R6. The cell takes
1.58 fJ per FO4 cycle at tt as a schematic, driven by a copy of itself
into four copies of itself, against 1.99 fJ for ``kisma__inv_1`` in the
same run.

Under the ``ngbehavior=hsa`` that ``signoff`` sets for the kit's models,
ngspice solves every point of a DC sweep from its own start, so a sweep
does not follow a hysteresis branch and both sweeps give the same
switching point. The study and the bench of section 8 therefore hold two
copies of the cell on one input, one started high and one started low by
``.nodeset``, and read each branch from its own copy. The study repeats
every candidate by plain continuation under ``ngbehavior=spa``, and the
two methods agree within 0.12 mV in V+, V- and both MECs.

At sf and fs, where ``signoff`` steps the logic vectors by ``step_ns``,
the slower FO4 edge of the extracted cell is 14.8 us at sf and 29.6 us at
fs, under the 200 us of ``[library] step_ns`` (``compare/kit_compare.py
--corner sf_025C_0v40 --corner fs_025C_0v40 --side kisma
kisma__stinv_1`` at commit 32d7711).

4.4 Flop
--------

``kisma__dfrlc_1`` keeps every device at the minimum width of 0.42 um,
so the sizing is a choice of pFET lengths. The study
``study/sizing/flop.py`` tries the latch pFETs at 0.15 to 0.25 um in
three groups (the loop pFETs, the two clear pFETs and the two input
gate pFETs), the output pFET at 0.15, 0.20 and 0.22 um, the first CLK
inverter with a 0.22 um and with a 0.84 um wide pFET, and the pFETs of
both clock inverters at 0.15, 0.17, 0.18 and 0.20 um, 25 candidates in
all. A candidate must capture, hold and clear at all five corners with
Q within 1 % of VDD of its rail, hold a 0 and a 1 for 10 ms at
ff_125C_0v40 and fs_025C_0v40 with the clock parked at each level and D
at the other level, and keep a loop MEC of at least 0.15 VDD in each
holding phase at every corner. The loop MEC is a design check on a copy
of the schematic whose storage nets are forced in turn, one copy per D
level, and the signed-off rows come with the loop bench. A candidate
that meets these requirements is then run in 100 mismatch samples at
fs_025C_0v40 by the bench of section 4.5, where no sample may fail.
Among the candidates that pass, the lowest CLK charge wins, then the
smallest gate area (the sum of W x L), then the lowest energy per cycle
at tt.

Four candidates meet the nominal requirements, and none of them passes
the mismatch screen on the schematic. With 0.15 um clock pFETs 58 of 100
samples fail, 51 of them with a clock phase off its rail. With both
clock pFETs at 0.20 um 9 fail, each losing a stored 1 on a clock edge,
five of them on the rising edge. The drawn sizing, with every latch pFET
and the output pFET at 0.20 um and both clock pFETs at 0.18 um, fails in
2 samples, one on each edge, each losing a stored 1 (section 4.5). It has the fewest failing samples, so the study
reports its figures and then stops with an error. With the clear or the
input gate pFETs at 0.15 um the off devices leak enough at fs that the
master cannot hold a 1, or the loop MEC falls to 0.03 VDD. With clock
pFETs of 0.17 um the master loop's curves at fs are no inverter curves,
and a 0.15 um output pFET leaves Q 26 mV off its rail at fs. The loop
MEC of the drawn sizing, the worse of the two D levels, is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Corner
     - Master (VDD)
     - Slave (VDD)
     - Limit
   * - tt_025C_0v40
     - 0.394
     - 0.394
     - 0.15
   * - ss_n40C_0v40
     - 0.333
     - 0.353
     - 0.15
   * - ff_125C_0v40
     - 0.341
     - 0.339
     - 0.15
   * - sf_025C_0v40
     - 0.186
     - 0.186
     - 0.15
   * - fs_025C_0v40
     - 0.175
     - 0.168
     - 0.15

The CLK pin takes 0.758 fF at tt and 0.916 fF at ff_125C_0v40 on the
schematic, the charge over the swing on the worse edge, against 0.730
and 0.890 fF for the candidates with minimum clock inverters. The small-signal
capacitance of CLK at 1 kHz, integrated over the swing at tt, gives
0.755 fF. A 0.22 um pFET in the CLK inverter alone would raise the ff
figure to 0.963 fF and a 0.84 um pFET to 1.315 fF. Every retention case
holds, with Q at 0.2 mV or 399.9 mV after 10 ms at ff and 1.0 mV or
400.0 mV at fs. The energy per clock cycle, with D toggling every cycle and Q
unloaded, is the supply charge times VDD and includes leakage. It is
given below.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - Corner
     - Half period
     - Energy (fJ)
     - Leakage part (fJ)
   * - tt_025C_0v40
     - 20 us
     - 1.186
     - 0.028
   * - ss_n40C_0v40
     - 4 ms
     - 1.592
     - 0.483
   * - ff_125C_0v40
     - 1 us
     - 4.197
     - 2.696
   * - sf_025C_0v40
     - 200 us
     - 3.044
     - 1.766
   * - fs_025C_0v40
     - 200 us
     - 6.057
     - 4.697

At tt the switched capacitance of each net times VDD squared, plus the
leakage, gives 1.111 fJ, within 7 % of the simulated figure. At ff and
fs most of the energy is leakage. At the
stretch points the loops keep 0.365 VDD at tt and 0.30 V, but at sf and
-40 C they fall to 0.117 and 0.123 VDD, and at fs and 125 C the master
loop has no second stable state and the flop cannot hold a 1, the case
of finding R6. Every transient of the study cuts each clock edge into 20
segments, because at ff a single time step across a 1 us edge moved the
master into the wrong state, and the chosen sizing is run again at a
quarter of the time step to show that no level moves.

Every loop MEC is found a second time by a direct search for the largest
square (``mec.wings_by_search``), and the study stops where the two
differ by more than 0.5 mV. The figures are from ``$PYTHON_EXE
study/sizing/flop.py kisma__dfrlc_1 --jobs 7 --work /tmp/sizing/issue35c``
at commit 5febfd8 (``study/sizing/dfrlc_1_sizing.md``), which took
10.2 minutes on seven sessions.

4.5 Mismatch
------------

The mismatch bench ``benches/mismatch.py`` runs copies of an extracted
cell at fs_025C_0v40 on the kit's ``fs_mm`` section, which gives every
device a mismatch draw of its own. Ten copies share an ngspice session,
each session has a seed of its own, so that a run of N samples uses
seeds 1 to N/10, and every copy drives one ``kisma__inv_1``. A session
ends with an operating point of the same copies, which must agree with
the settled levels of its transient within 0.5 % of VDD.

The flop is cleared at both clock levels and then holds each of its four
states with D at the other level, 2 ms each, and Q, clkn and clkp are
read at the end of each hold. A sample fails where any of them stands
more than 10 % of VDD off its rail. The Schmitt inverter sees A rise from
0 to VDD over 20 ms, stay for 2 ms and fall back, and a sample fails
unless Y falls on the rise and rises again on the fall. The limit of
both is no failing sample, and ``tests/test_mismatch.py`` holds it. The
results of ``make mismatch`` at commit bca6547 are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 54

   * - Cell
     - Samples
     - Failing
     - Level furthest from its rail
   * - ``kisma__dfrlc_1``
     - 30
     - 0
     - clkn with CLK high, 4.0 % of VDD
   * - ``kisma__stinv_1``
     - 240
     - 1
     - sample 220, whose Y stays at 0.37 V with A at VDD

Run with 1000 samples (``benches/mismatch.py CELL --samples 1000`` at
commit bca6547), the flop fails in one, which loses a captured 1 on the
rising CLK edge. As clkn falls, the slave's input gate opens onto s1,
which still holds the old level, and the shared charge lifts m2 past the
master's feedback inverter while clkp closes the master loop. On the
schematic 2 of 100 samples lose a stored 1, one on each clock edge
(section 4.4). The
Schmitt inverter fails in one of 1000 as well, sample 220. Both stand in
``signoff/pending``. The ramp's switching points lag a DC sweep by 3 mV
on the rise and 6 mV on the fall at fs, which the test checks against
the hysteresis bench, and the counts read settled levels only.

5 Comparison with the Kit
=========================

Each cell is compared with the ``sky130_fd_sc_hd`` cell of the same
function and drive at 0.40 V, with both sides on the netlists that
``signoff extract`` writes, so wiring and junction capacitance are in
both. The cell under test is driven on its input nearest the output by a
copy of itself and loads the same input of four copies of itself, with
the other inputs at their non-controlling level. The energy is the charge
drawn from the cell's own supply over one input cycle, times VDD, and the
leakage is the mean static supply current over every input state. Areas
are the LEF sizes. The table gives the figures of ``make compare`` at
commit fc8fa28 (``compare/kit_compare.md`` has every state and edge),
each as KISMA against kit.

.. list-table::
   :header-rows: 1
   :widths: 14 18 20 16 20 12

   * - Corner
     - Cell
     - FO4 delay, slower edge
     - Energy (fJ)
     - Mean leakage
     - Area (um2)
   * - tt
     - ``inv_1``
     - 456 ns / 16.4 us
     - 3.01 / 1.42
     - 3.36 / 0.011 pA
     - 7.51 / 3.75
   * - tt
     - ``nand3_1``
     - 2.68 us / 24.2 us
     - 1.26 / 1.70
     - 0.147 / 0.011 pA
     - 12.51 / 5.00
   * - tt
     - ``nor3_1``
     - 969 ns / 76.0 us
     - 1.38 / 1.69
     - 1.41 / 0.0091 pA
     - 12.51 / 5.00
   * - tt
     - ``stinv_1`` against ``inv_1``
     - 2.07 us / 16.4 us
     - 2.80 / 1.42
     - 2.60 / 0.011 pA
     - 12.51 / 3.75
   * - ss
     - ``inv_1``
     - 89.0 us / 187 ms
     - 2.89 / 1.46
     - 0.29 / 0.046 fA
     - 7.51 / 3.75
   * - ss
     - ``nand3_1``
     - 625 us / 212 ms
     - 1.22 / 2.05
     - 0.11 / 0.077 fA
     - 12.51 / 5.00
   * - ss
     - ``nor3_1``
     - 220 us / 1.05 s
     - 1.27 / 3.49
     - 0.19 / 0.067 fA
     - 12.51 / 5.00
   * - ss
     - ``stinv_1`` against ``inv_1``
     - 507 us / 187 ms
     - 2.36 / 1.46
     - 0.34 / 0.046 fA
     - 12.51 / 3.75

Every KISMA cell is 9 to 78 times faster than its kit cell at tt and 340
to 4800 times faster at ss, because the lvt nFET and the standard pFET
carry far more current at 0.40 V than the kit's standard nFET and
high-threshold pFET. ``kisma__nand3_1`` takes 26 % less energy per FO4
cycle than ``sky130_fd_sc_hd__nand3_1`` at tt and 41 % less at ss, and
``kisma__nor3_1`` 18 % and 64 % less than ``sky130_fd_sc_hd__nor3_1``. At
ss part of the kit cells' energy is the leakage of their 10 ms to 20 s
periods, which the simulator floor sets. Both gates win on delay and
energy because their narrow devices present an FO4 load of 6.0 to 6.5 fF
against 7.3 to 7.4 fF for the kit cells.

The figures that the KISMA cells lose stand in ``signoff/pending`` with
both values. Every cell loses on area, because a double-height cell of N
sites has the area of a kit cell of 2N sites, and the lengthened devices
of the two gates set a pitch of five sites. Every cell leaks more, by the
same device choice that makes it fast, and ``kisma__inv_1`` also takes
twice the kit's energy, because its fs-driven sizing gives it 15 fF of
FO4 load against 7 fF. At ss the leakage of both sides is set by gmin,
and only the tt leakage is compared.

The kit has no Schmitt cell, so ``kisma__stinv_1`` is set against the
kit's inverter for reference only. It stands in no ``compare`` row of
``signoff/pending`` and is judged by its own hysteresis rows (section 8).
It is 8 times faster than ``sky130_fd_sc_hd__inv_1`` at tt and takes
twice its energy per FO4 cycle and three times its area. Its input
drives four gates (2.5 fF in the Liberty at tt), and the feedback devices
fight the stacks while a slow input passes between the switching points,
which adds about a third to the energy of the load and output charge. At
fs it leaks 92 pA, because in either state one feedback device holds the
middle of the off stack at the far rail, so that the rail-side pFET or
the feedback pFET stands off with the full supply across it.

Each kind of figure is checked against a hand calculation from probes of
the same run, and the run fails outside a ratio of 1.5. The delay is
C x VDD/2 / I with the input ramp taken into account (ratios 0.81 to
1.18), the energy is the load and output charge times VDD plus the
leakage share (0.96 to 1.08 for the gates and inverters, 1.37 at tt and
1.29 at ss for the Schmitt cell, whose contention the estimate leaves
out), and one leakage state of each cell is repeated with its off
devices simulated alone (0.90 to 1.00 at tt). Three checks of the
Schmitt cell do not hold, and each stands in ``signoff/pending``. At ss
its leakage of 0.34 fA is 1.58 times that of its off devices alone, both
near the simulator floor, so ``make compare`` at commit fc8fa28 exits
non-zero after writing its figures. It has no delay estimate, because it
switches at its trip point rather than at VDD/2 and both of its networks
conduct with the gate at VDD/2. The comparison at sf and fs that sets its
``step_ns`` (section 4.3) stops on the energy check at sf, where the
simulated 4.81 fJ is 1.92 times the estimate of 2.50 fJ.

The flop is compared on area and on its CLK pin, because its delay and
energy against ``sky130_fd_sc_hd__dfrtp_1`` need its timing arcs. The
drawn cell is 13 double-height sites (32.53 um2) against 20 sites
(25.0 um2) for ``dfrtp_1`` in the kit's LEF, so it misses the nine-site
target and stands as ``compare:kisma__dfrlc_1:area`` in
``signoff/pending``. On the schematic its CLK pin takes 0.730 fF at tt
(section 4.4) against 0.89 fF for the kit's ``sky130_fd_sc_hd__dfxtp_1``
at 0.40 V in its schematic, so the pin charge is no loss. The extracted
flop's CLK wiring adds about 0.6 fF, which ``signoff/pending`` holds
against the 1.2 fF row of the clock pin bench.

6 Characterisation
==================

The Liberty views are written by ``char/char.tcl`` from the netlists that
``signoff extract`` writes, on the kit's combined models and with the
simulator options of ``[spice] options`` in ``signoff/kisma.toml``. Every
combinational cell runs in one ngspice session per corner, in a run
folder of its own, with one operating point per input state and one
transient per grid point, each started by ``alterparam`` and ``reset``.
The flop runs in a session per arc and corner (section 6.6).

The Liberty figures are nominal and include no local mismatch. At 0.40 V
mismatch spreads every delay and pulse width far beyond the margins that
are usual at 1.8 V, so timing margins must allow for it. The project's
mismatch bench (section 4.5) checks only that the flop holds and the
Schmitt inverter switches at fs. No delay, constraint or pulse width of
the Liberty has been simulated under mismatch.

6.1 Grid and Windows
--------------------

A gate at ss_n40C_0v40 is about 200 times slower than at tt_025C_0v40, so
no fixed grid serves all corners. Each corner therefore starts with an FO4
calibration of ``kisma__inv_1``: a shaping inverter drives the measured
inverter, and each drives four inverter inputs. A first pass of 2 ms sets
the window of the second pass, from which the figures are taken. The input
slew index is the FO4 transition times 1/8, 1/4, 1/2, 1, 2, 4 and 8, and the
load index is the FO4 load (four inverter inputs) times the same factors,
so the middle of every table is the FO4 point. The table gives the
calibration of ``make lib`` at commit 474730a.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16

   * - Corner
     - FO4 delay, rise / fall (ns)
     - FO4 transition, rise / fall (ns)
     - FO4 load (fF)
     - Slew index (ns)
   * - tt_025C_0v40
     - 639 / 813
     - 570 / 433
     - 15.2
     - 62.7 to 4010
   * - ss_n40C_0v40
     - 117900 / 165100
     - 115500 / 68300
     - 14.6
     - 11500 to 735000
   * - ff_125C_0v40
     - 9.81 / 13.1
     - 8.07 / 12.2
     - 16.9
     - 1.27 to 81.2

Each input edge gets a window of the input ramp plus twenty FO4 delays,
widened in proportion to the load above the FO4 load. An edge whose output
does not end within 1 % of its rail, or never crosses VDD/2 or its
transition thresholds, stops the characteriser with the cell, the pin, the
grid point and the edge in the message. No table entry is ever filled in
for such a run.

Every measuring transient takes its maximum time step from the edges that
it measures. Each input ramp is written as 20 straight segments, whose
corners the simulator must land on, so no step inside a ramp is longer
than a twentieth of it. A combinational point first runs at a thousandth
of its window. Where its output edge (20 to 80 %) then spans fewer than 20
of those steps, the point runs again at a step of the edge over 25, and a
point whose step still does not fit after three runs stops the
characteriser. The flop's transients take 10 steps over Q's edge (section
6.6).

``tests/test_char_step.py`` runs one point of each kind of transient
twice, at its own step and with every maximum step halved. The point is
the first slew and load of the grid, where the edges are shortest against
the window. The table gives the largest move of each kind, from the test
at commit 42b2925.

.. list-table::
   :header-rows: 1
   :widths: 30 24 10 36

   * - Transient
     - Point
     - Figures
     - Largest move
   * - FO4 calibration
     - tt_025C_0v40
     - 6
     - 0.05 %, A's fall capacitance
   * - ``kisma__nor3_1``, three arcs
     - ss_n40C_0v40, 11500 ns, 1.82 fF
     - 32
     - 0.20 %, A to Y falling internal energy (-0.00085 fJ)
   * - Flop calibration
     - tt_025C_0v40
     - 16
     - 0.47 %, Q's falling edge on RESET_B at 1.9 fF
   * - CLK to Q
     - tt_025C_0v40, 62.7 ns, 1.9 fF
     - 16
     - 0.23 %, Q's fall transition
   * - RESET_B to Q
     - tt_025C_0v40, 62.7 ns, 1.9 fF
     - 16
     - 0.37 %, Q's fall transition
   * - Setup, hold, recovery, removal, minimum pulse
     - tt_025C_0v40, 62.7 ns
     - 12
     - 0.10 % of the settle time, 12 ns

A constraint is an offset between two events and can be zero, so its move
is taken as a share of the flop's settle time (12.0 us at tt). For the test
the bisection runs to 0.1 % of the settle time, a tenth of its resolution
in the Liberty. Hold fall moved from -35.8 ns to -47.7 ns, one step of that
finer bisection.

6.2 Measurement
---------------

The thresholds and the input waveform are stated in each Liberty header.

.. list-table::
   :header-rows: 1
   :widths: 30 60

   * - Quantity
     - Definition
   * - Delay
     - 50 % of the input to 50 % of the output
   * - Transition
     - 20 % to 80 % of VDD, with ``slew_derate_from_library`` 1
   * - Input waveform
     - straight ramp from rail to rail, lasting the slew over 0.6
   * - Pin capacitance
     - charge from the input source over the edge, less the static pin
       current, divided by VDD, at the FO4 point
   * - Internal energy
     - energy from VPWR over the edge, less the leakage of the state
       before and after the input's midpoint, and less C x VDD^2 of the
       load for a rising output
   * - Leakage
     - VPWR current times VDD, per input state, and their mean as
       ``cell_leakage_power``

Where a cell has more than one side state for an arc, the largest delay,
transition and energy over those states is written, so no ``when`` is
needed. Units are ns, fF, fJ and pW.

An output's ``max_transition`` is the largest slew index, and its
``max_capacitance`` is the largest load at which the output transition
stays within that index at every input slew, interpolated between the
grid's loads. A larger load would send the next cell off its own tables.
For ``kisma__inv_1`` the limit is 114 fF at tt_025C_0v40, 95.7 fF at
ss_n40C_0v40 and 135 fF (the whole grid) at ff_125C_0v40, from ``make
lib`` at commit 0e914f4.

The simulations use ``method=gear``. With trapezoidal integration the
current of a source that drives a small capacitive node rings, and at tt
the integrated input charge of the FO4 stage came out as 0.1 fC against
1.5 fC with gear. Delays agreed to 0.1 % between the two methods.

A leakage current below ngspice's ``abstol`` (1e-16 A) is written as
simulated, because ``signoff`` repeats it with the same options. At
ss_n40C_0v40 the three-device stacks of ``kisma__nand3_1`` and
``kisma__nor3_1`` leak about 7e-17 A in their all-off state. A current
that is negative within ``abstol`` is noise about zero and is written as
0, with a comment in the Liberty. ``kisma__tie_1``, whose devices have no
voltage across them at rest, gets 0 at tt and ff and 2e-6 pW of such
noise at ss. The physical cells (tap and fill)
have no device and carry area and ``pg_pin`` groups only, as the kit lists
its decap cells.

6.3 Figures
-----------

The table gives ``kisma__inv_1`` at the FO4 point of each corner, from the
Liberty of ``make lib`` at commit 42b2925. The energy is the internal
energy of one rise and one fall together. The load's own C x VDD^2 of
2.43 fJ per cycle at tt comes on top.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12

   * - Quantity
     - tt_025C_0v40
     - ss_n40C_0v40
     - ff_125C_0v40
   * - Input slew, load (ns, fF)
     - 501, 15.2
     - 91900, 14.6
     - 10.1, 16.9
   * - Rise delay (ns)
     - 720
     - 150900
     - 9.04
   * - Fall delay (ns)
     - 595
     - 98800
     - 13.6
   * - Rise transition (ns)
     - 606
     - 129300
     - 6.84
   * - Fall transition (ns)
     - 352
     - 46500
     - 10.0
   * - Input capacitance, A (fF)
     - 3.80
     - 3.65
     - 4.25
   * - Leakage, A low (pW)
     - 0.289
     - 0.000137
     - 195
   * - Leakage, A high (pW)
     - 2.40
     - 0.0000951
     - 5120
   * - Internal energy per cycle (fJ)
     - 0.525
     - 0.538
     - 0.454

``kisma__tie_1`` is listed at the abstol bound of 4e-5 pW at every corner.
The inverter's leakage at ss_n40C_0v40 is only one to two abstol steps, so
its figures there carry the gmin error stated in section 6.4.

6.4 Second Measurements
-----------------------

``signoff`` re-simulates the delays, transitions, pin capacitance, energy
and leakage under ``arcs``. Two figures are also measured here by decks
written apart from the characteriser, in ``tests/cases/char_check`` and run
by ``tests/test_char_check.py``, each tight enough to catch a factor of 2
or a swapped rise and fall (the rise and fall delays differ by 21 % at this
point). The table gives the test at commit 42b2925.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 12 10

   * - Figure at tt, FO4 point
     - Liberty
     - Second deck
     - Difference
     - Limit
   * - Rise delay
     - 719.5 ns
     - 719.8 ns
     - -0.04 %
     - 2 %
   * - Fall delay
     - 595.0 ns
     - 595.4 ns
     - -0.07 %
     - 2 %
   * - Rise capacitance of A, from a constant 0.3 nA current and the
       time to reach VDD
     - 3.804 fF
     - 3.800 fF
     - +0.11 %
     - 3 %

Finding R4 of the design review is checked at ss_n40C_0v40 by repeating
operating points of the inverter at gmin 1e-18. The output at an input of
VDD/2 moved by 0.010 mV, against a resolution of 0.1 mV. The leakage moved
by 2.78e-5 pW (A low) and 1.46e-5 pW (A high), both under the leakage
resolution of abstol x VDD (4e-5 pW), but those are 20 % and 15 % of the
figures. The ss leakage of the Liberty is therefore good to about 20 %, and
a cell with more reverse-biased drains at rest could pass that resolution.

``benches/resim.py`` re-simulates figures of the committed Liberty on the
extracted netlist with decks of its own, halving its maximum time step
until no figure moves by 0.5 %, and holds each figure to 5 %.
``tests/test_resim.py`` runs it at the two points where the
characteriser's step was once as long as the edge it measured. There the
Liberty of commit 6b2523c was 6.2 % off in the NOR3's fall delay, 13.7 %
in its fall transition, and 10 to 12 % low in the flop's D and RESET_B
capacitance. The table gives the test at commit 42b2925.

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 12

   * - Figure
     - Liberty
     - Re-simulated
     - Difference
   * - ``kisma__nor3_1`` A to Y at ss_n40C_0v40, 11500 ns, 1.82 fF:
       fall delay
     - 10746 ns
     - 10744 ns
     - +0.01 %
   * - Same point, fall transition
     - 2938 ns
     - 2939 ns
     - -0.03 %
   * - Same point, rise delay
     - 124468 ns
     - 124468 ns
     - 0.00 %
   * - Same point, rise transition
     - 134234 ns
     - 134235 ns
     - 0.00 %
   * - ``kisma__dfrlc_1`` at tt_025C_0v40, FO4 slew: D rise capacitance
     - 4.576 fF
     - 4.589 fF
     - -0.28 %
   * - D fall capacitance
     - 4.566 fF
     - 4.578 fF
     - -0.26 %
   * - RESET_B rise capacitance
     - 3.467 fF
     - 3.490 fF
     - -0.64 %
   * - RESET_B fall capacitance
     - 3.606 fF
     - 3.616 fF
     - -0.27 %

6.5 Run Time
------------

Each corner is a chain: the FO4 calibration, then the combinational cells
and the flop's calibration side by side, and then the flop's sessions
(section 6.6). The times below are wall times of ``make
build/lib/kisma__CORNER.lib`` from an empty ``build/char`` at commit
42b2925, on eight cores and under ``taskset -c 0,1``, and the last row is
``make lib verilog views`` from an empty ``build/char`` on eight cores.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15

   * - Run
     - 8 cores (s)
     - 2 cores (s)
   * - tt_025C_0v40
     - 182
     - 288
   * - ss_n40C_0v40
     - 148
     - 343
   * - ff_125C_0v40
     - 142
     - 304
   * - ``make lib verilog views``, three corners
     - 300
     - not run alone

The ss run on two cores includes a fresh ``signoff extract`` of a few
seconds, since the configuration had changed. The three corners take 5.0
minutes together on eight cores and 15.6 minutes one after another on two, against the 8 and 30 minutes that the
KISMA Architecture, section 6.1, estimates for characterisation. At
commit b3081f8, before the time step of section 6.1, the corners took 114,
117 and 142 s on eight cores and 300, 261 and 313 s on two, and ``make lib
verilog views`` took 303 s on eight.

6.6 Flop
--------

``kisma__dfrlc_1`` is characterised by ``char/flop.tcl`` in sessions of
its own, one ngspice session per arc and corner, so that ``make -j`` runs
them side by side. Every instance of the flop in a session has its own
supply and inputs, so that its charges are its own, and every run starts
with RESET_B low.

A calibration session at each corner clocks a 1 and a 0 through the flop
and clears it, at the FO4 slew of that corner, with one copy at the FO4
load and one at the lightest load of the grid. It gives the settle time,
from the CLK or RESET_B edge until Q is within 1 % of its rail, the pin
capacitance of D and RESET_B, and Q's 20 to 80 % edges at both loads. It
runs again at a shorter step until its step fits 10 steps over the
shortest of those edges. Every later session takes its timing from the
settle time and its maximum step from Q's edges, each a straight line in
the load, so that the step fits 10 steps over Q's shortest edge at the
load of the point. A CLK to Q or RESET_B to Q point whose measured edge is
still too short runs again. A prep step lasts 1.5 settle times, and
the window after a measured edge lasts three settle times plus the edge's
ramp, widened in proportion to the load above the FO4 load. Q must stand
within 1 % of its rail before each measured edge, and in the delay
sessions at the end of each window as well, or the session stops.

The sessions are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Session
     - Runs
     - Liberty entries
   * - calibrate
     - one transient of two copies, at the FO4 and the lightest load
     - D and RESET_B capacitance
   * - clkq
     - 49 grid points, Q rising and falling; each capturing edge is
       followed by a falling and a rising CLK that leave Q as it is
     - CLK to Q delay and transition, Q internal energy, CLK
       capacitance, and the clock's own energy on the quiet edges
   * - resetq
     - 49 grid points, in each of the four states of CLK and D
     - RESET_B to Q delay and transition, the slowest of the four
   * - setup, hold
     - 9 points of CLK and D slew, D rising and falling
     - ``setup_rising`` and ``hold_rising`` tables
   * - recovery, removal
     - 9 points of CLK and RESET_B slew
     - ``recovery_rising`` and ``removal_rising`` tables
   * - pulse
     - 3 slews; CLK high and low, storing either level; RESET_B low at
       either clock level
     - ``min_pulse_width`` tables of CLK and RESET_B, the largest of the
       cases
   * - leakage
     - one operating point for each of the 12 states of CLK, D, RESET_B
       and Q
     - ``leakage_power`` per state and their mean

A constraint is the least time at which Q switches as the function says,
ends within 10 % of its rail and crosses VDD/2 no more than 10 % later
than with the event far away. For removal, where Q must stand, it must
stay within 10 % of its rail. The Liberty header states this criterion.
Each constraint is found by bisection. The bracket reaches one settle
time plus both ramps to either side of the CLK edge (for a pulse, from
one ramp to one ramp plus that reach). The probe at the far end must pass
and gives the reference delay, and the probe at the near end must fail.
The bracket is then halved until it is within 1 % of the settle time, in a
count of steps set from its width, at most 9 at each corner.
The passing end is written, and the cell states the resolution and the
count in a comment. A search whose far end fails, whose near end passes,
or whose bracket is still wider than the resolution after its count
stops the characteriser, and no figure is written. A pulse whose
narrowest full-swing shape, one ramp wide, already stores is given that
width. Constraint tables take the first, middle and last entries of the
corner's slew index, three points per axis as in the kit's own Liberty.

The flop's decks add ``trtol=0.15 reltol=1e-3`` to the simulator options,
the time-step control of ``signoff``'s own transients. With ngspice's
default truncation tolerance a quiet latch takes time steps long enough
to shift Q's transition against a run with five times as many steps.
The leakage operating points start each storage node at the level that
``char/cells.tcl`` gives it for the state, and a copy whose Q settles
elsewhere stops the run.

The table gives the flop at the middle of each table (the FO4 slew and
load, and the middle slew of each constraint table) from the Liberty of
``make lib`` at commit 42b2925.

.. list-table::
   :header-rows: 1
   :widths: 44 18 18

   * - Quantity
     - tt_025C_0v40 (ns)
     - ss_n40C_0v40 (us)
   * - CLK to Q, rise / fall
     - 6919 / 5293
     - 1665 / 1285
   * - Q transition, rise / fall
     - 4626 / 1601
     - 986.9 / 366.9
   * - RESET_B to Q, fall
     - 6415
     - 1529
   * - Setup, D rise / fall
     - 1709 / 1602
     - 495.0 / 353.6
   * - Hold, D rise / fall
     - 747.8 / 0
     - 165.0 / 0
   * - Recovery of RESET_B
     - 747.8
     - 259.3
   * - Removal of RESET_B
     - 320.5
     - 94.28
   * - Minimum pulse, CLK high / low
     - 2972 / 3506
     - 789.6 / 931.0
   * - Minimum pulse, RESET_B low
     - 4147
     - 1025

The other figures at the same points are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 44 18 18

   * - Quantity
     - tt_025C_0v40
     - ss_n40C_0v40
   * - Capacitance of CLK, D, RESET_B (fF)
     - 1.38, 4.57, 3.54
     - 1.32, 4.54, 3.44
   * - Q internal energy, rise plus fall (fJ)
     - 3.19
     - 3.17
   * - CLK's own energy on quiet edges, rise plus fall (fJ)
     - 1.37
     - 1.36
   * - Mean leakage (pW)
     - 0.630
     - 0.000298
   * - ``max_capacitance`` of Q (fF)
     - 13.0
     - 10.4

D takes 4.6 fF because, with CLK low, its edge drives m1 through the open
input gate and flips the master. The Liberty gives no internal energy for
D or RESET_B edges that leave Q as it is. The setup is about a third of
CLK to Q falling, and the hold of a rising D is positive, since the
master's input gate closes only after the two clock inverters have
switched. Q rises through the 0.20 um output pFET, so its rising edge is
the slower one and its ``max_capacitance``, the load at which that edge
reaches the slew index, is 13.0 fF at tt. That is under eight times the
largest input capacitance of the library, the grid rule of the KISMA
Architecture, section 3.3, and stands in ``signoff/pending``.

``signoff`` ``arcs`` re-simulates the delay and slew tables, every
constraint kind at one grid point (the cell must store at the table's
value and be disturbed 30 % short of it), the pin capacitance, the
energy and the leakage at all three corners. A second simulation,
``benches/flop_constraint.py``, shares no code with the characteriser.
It reads one setup or hold entry from the Liberty and runs the flop with
D moved 10 % inside and 10 % outside it, where Q must and must not meet
the criterion. ``tests/test_flop_constraint.py`` runs it on the built tt
Liberty at setup rise (501 ns, 501 ns), where the value is 1709 ns, and at
hold rise (4010 ns, 501 ns), where it is 2745 ns, about 23 times the
bisection's resolution of 120 ns. The same test fails copies of the
Liberty with that setup entry negated, doubled and halved. Hold entries
within a few resolutions of zero cannot be confirmed this way, because
their 10 % steps are smaller than the resolution.

Section 6.5 gives the characterisation times.

The flop's delays at sf_025C_0v40 and fs_025C_0v40, which have no
Liberty, set its ``step_ns`` (section 2.1). Its calibration at those
corners (``tclsh char/char.tcl --build DIR calibrate CORNER``, then ``flop
CORNER kisma__dfrlc_1 calibrate``, at commit 42b2925, into the FO4 load)
gives CLK to Q of 39.7 us rising and 15.4 us falling at sf, and RESET_B to
Q of 25.3 us. At fs it gives 19.7 us, 22.6 us and 16.2 us.

7 Test Block
============

The test block places and routes every row cell in one design, so that the
cells are shown to abut, tap and route as a user's block would use them.
Until the flop exists, its netlist is written by
``block/netlist.tcl``: six inverting chains of twelve stages from
``in[i]`` to ``out[i]``, and one ``kisma__tie_1`` whose HI and LO each
drive one more inverter. Each chain enters through a
``kisma__stinv_1``, as a Schmitt receiver on each primary input. Stage 4
of each chain is a ``kisma__nand3_1`` with its other inputs on HI and
stage 8 a ``kisma__nor3_1`` with its other inputs on LO, and chain i
enters both gates on pin A, B or C in turn (i mod 3), so every input pin
of both gates is routed. The other stages are ``kisma__inv_1``. ``make block`` runs ``block/flow.tcl`` in
OpenROAD on the LEF and GDS built in the same run and streams the routed
DEF to ``build/block/final.gds`` with ``block/stream.py``, which takes
every cell from its own GDS. ``signoff`` judges the result under
``routed`` with Magic's full rules, including the latch-up rules, the
kit's KLayout deck and LVS of the streamed block.

7.1 Flow
--------

The core is 120 sites wide, two in-row tap pitches, and six ``kisma_dh``
rows high. ``initialize_floorplan -site unithd -additional_sites
kisma_dh`` makes both kinds of row. ``pdngen`` reads a ``kisma_dh`` row as
a single-height row and puts VPWR on every second double-height boundary,
which is a VGND edge of every cell, while ``detailed_route`` reports no
violation for it. The flow therefore records and removes the ``kisma_dh``
rows, builds the met1 follow-pin rails (0.48 um) and the met4 and met5
straps on the ``unithd`` rows alone, removes the ``unithd`` rows and
recreates the recorded ``kisma_dh`` rows with ``odb::dbRow_create``. Taps
follow with ``tapcell -distance 14`` and ``kisma__tap_1`` as the endcap
(section 3), then global and detailed placement, the four fill cells, and
routing on met1 to met5 with the platform's ``setRC.tcl``. No repair or
clock tree step runs, because the library has no buffer yet.

After the filler, the flow reads the met1 rail net at the bottom, middle
and top edge of every placed cell from the database and stops, naming the
cell, at the first that is not VGND, VPWR, VGND. A rail that spans only
part of the cell's width does not count. ``tests/test_block.py`` runs the
check on drawn databases (a wrong net at each edge, a rail one database
unit short, a second piece of the same net, two nets on one edge, no met1
rails and an unplaced cell) and on the flow with a test patch that leaves
the ``kisma_dh`` rows in place during ``pdngen``, which it stops at the
first inverter.

7.2 Results
-----------

The table gives the figures of ``make block`` at commit 187e768. Cell
area counts every cell except the fill cells.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Figure
     - Value
   * - Die
     - 64.40 x 43.52 um
   * - Core
     - 55.20 x 32.64 um
   * - Utilisation
     - 39.6 %
   * - Signal wire length, 82 nets
     - 615.6 um
   * - Detailed route violations
     - 0
   * - Cells with rails VGND, VPWR, VGND
     - 204 of 204
   * - OpenROAD time
     - 7.9 s

The block holds the cells below.

.. list-table::
   :header-rows: 1
   :widths: 30 15

   * - Cell
     - Count
   * - ``kisma__inv_1``
     - 56
   * - ``kisma__stinv_1``
     - 6
   * - ``kisma__nand3_1``
     - 6
   * - ``kisma__nor3_1``
     - 6
   * - ``kisma__tie_1``
     - 1
   * - ``kisma__tap_1``
     - 24
   * - ``kisma__fill_8``
     - 36
   * - ``kisma__fill_4``
     - 17
   * - ``kisma__fill_2``
     - 27
   * - ``kisma__fill_1``
     - 25

The wire length is the sum of ``report_wire_length`` over the signal nets.
``tests/test_block.py`` checks it against the routed segments of the DEF
(within 1 %), the cell counts against the DEF's components, and the
utilisation against the LEF sizes. In the full run of ``signoff`` at the
same commit, ``routed`` passed with no DRC violation in either deck and
278 devices matched in LVS.

8 Hysteresis
============

The rows ``hysteresis_stinv_1`` (at least 40 mV at the five corners),
``hysteresis_stinv_1_temp`` (each corner at -40 C and 125 C) and
``hysteresis_stinv_1_0v30`` (each corner at 0.30 V) read the figure
``hysteresis.stinv_1_mv`` of ``benches/hysteresis.sp``, which ``signoff``
runs on the extracted cell at each point. The deck sweeps the input by DC
from 0 to VDD and back in steps of VDD/2000. Under ``ngbehavior=hsa``
each point of a sweep is solved from its own start (section 4.3), so the
deck holds two copies of the cell on the input, one held on its high
branch and one on its low branch by ``.nodeset``, and writes each branch
with ``wrdata``. ``benches/hysteresis.py`` then finds where each branch
crosses VDD/2 and prints the rising and falling switching points and
their difference. It refuses, with no figure, a missing, empty, garbled
or cut file, a sweep that is not monotonic in its direction, a sweep that
does not start at its rail within half a step or stops more than one step
short of the other, and a branch that crosses VDD/2 never or more than
once. A swapped pair of files gives a negative figure, never its absolute
value. ``tests/test_hysteresis.py`` holds each of these cases, with inputs
in ``tests/cases/hysteresis``. Adding ``kisma__stnand2_1`` takes one more
pair of copies in the same deck.

The table gives the extracted cell at the five corners, from ``make
test`` at commit 187e768 (``signoff run``, each run's ``post.log`` under
``build/signoff/kisma/spec/hysteresis``).

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14

   * - Corner
     - V+ (mV)
     - V- (mV)
     - H (mV)
   * - tt_025C_0v40
     - 274.5
     - 193.7
     - 80.8
   * - ss_n40C_0v40
     - 261.9
     - 168.1
     - 93.8
   * - ff_125C_0v40
     - 279.7
     - 226.5
     - 53.2
   * - sf_025C_0v40
     - 185.1
     - 102.3
     - 82.8
   * - fs_025C_0v40
     - 355.9
     - 286.3
     - 69.6

Every corner meets the 40 mV of the row, and ff_125C_0v40 is the least
with 53.2 mV. At ss_n40C_0v40 the extracted cell keeps 10 mV more than
the schematic of section 4.3. With the drain and source areas taken out
of the extracted netlist the figure returns to the schematic's, so the
difference is the leakage of the drawn junctions, and a run at gmin
1e-18 moved it by under 0.4 mV. The stretch twins are given below. They
gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 18

   * - Process
     - H at -40 C (mV)
     - H at 125 C (mV)
     - H at 0.30 V (mV)
   * - tt
     - 92.6
     - 59.0
     - 49.5
   * - ss
     - 93.8
     - 64.8
     - 60.6
   * - ff
     - 89.8
     - 53.2
     - 24.4
   * - sf
     - 90.6
     - 68.0
     - 49.0
   * - fs
     - 87.0
     - 44.0
     - 35.5

All temperature points keep 40 mV, fs at 125 C with the least (44.0 mV).
At 0.30 V the ff and fs points fall under 40 mV (24.4 mV and 35.5 mV), so
the cell's hysteresis is not held at the stretch supply.

8.1 Second Measurement
----------------------

At tt_025C_0v40 the DC switching points are repeated on the extracted
cell by transient ramps from 0 to VDD and back, in ``tests/test_hysteresis.py``.
A ramp is quasi-static only when it is slow against the delay after the
fold, which shrinks about as the ramp rate to the power 2/3, so two ramps
of 40 ms and 80 ms are run. Halving the speed must move each switching
point by less than 1 mV, and the 80 ms ramp must agree with the DC bench
within 2 mV. The table gives ``pytest -s tests/test_hysteresis.py`` at
commit cc4949f.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16

   * - Method
     - V+ (mV)
     - V- (mV)
   * - DC bench
     - 274.49
     - 193.71
   * - 40 ms ramp
     - 275.57
     - 191.93
   * - 80 ms ramp
     - 275.16
     - 192.56

Halving the speed moved the points by 0.41 mV and 0.63 mV, and the 80 ms
ramp is 0.67 mV and 1.15 mV from the DC figures. In one further run the
two-copy method was set against one copy swept by plain continuation
under ``ngbehavior=spa`` at all twenty points of the bench, on the
schematic and on the extracted cell, and agreed within 0.001 mV. One copy
without nodesets under ``ngbehavior=hsa`` crossed VDD/2 thirteen times,
and ``benches/hysteresis.py`` refused it.

8.2 Planted Fault
-----------------

``tests/faults/stinv_feedback_open.patch`` opens the drain of the
feedback pFET in the generator and in the schematic alike, so LVS still
matches. Its ``[[fault]]`` entry expects ``spec:hysteresis_stinv_1`` to
fail. With the feedback pFET gone the falling switching point rises
toward the rising one. The table gives the hysteresis of the faulty cell
from the ``faults`` check of the same run.

.. list-table::
   :header-rows: 1
   :widths: 24 14

   * - Corner
     - H (mV)
   * - tt_025C_0v40
     - 25.9
   * - ss_n40C_0v40
     - 37.3
   * - ff_125C_0v40
     - 12.3
   * - sf_025C_0v40
     - 61.6
   * - fs_025C_0v40
     - 0.0

The row fails at four of the five corners, and the fault is caught. At sf
the feedback nFET alone keeps 61.6 mV.

9 Build and Test Time
=====================

The whole CI run, ``bash .ci/run`` on a clean clone, builds the eleven
cells, extracts them, characterises them at three corners (the flop in a
session per arc), writes their Verilog models, places and routes the test
block, runs the tcltest and pytest suites and the tap spacing check, and
ends with ``signoff run signoff/kisma.toml``. ``make`` runs one job per
core. The table gives ``make test`` inside CI, as CI prints it, on the
8-core machine at commit cc4d99e and restricted to two cores with
``taskset -c 0,1 bash .ci/run`` at commit 7f9cfc3, which differs from it
in a docstring alone. At commit 1830511, before the flop's time step of
section 6.1 and the later tests, the two took 491 s and 1249 s.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15

   * - Run
     - 8 cores (s)
     - 2 cores (s)
   * - ``make test`` inside CI
     - 581
     - 1602
   * - pytest suite
     - 208
     - 463

The flop's characterisation is the largest part of both runs (section
6.5), and ``signoff`` spends 111 s of the two-core run on ``arcs`` and
138 s on ``spec``. ``tests/test_char_step.py`` runs twenty characteriser
sessions of one point each and ``tests/test_resim.py`` five ngspice runs.
The second simulation of the flop's setup and hold adds five ngspice runs
to the pytest suite.

``tests/test_mismatch.py`` runs the mismatch bench of section 4.5 in 29
sessions, three more that check that a seed repeats its draws, and the
hysteresis deck once, all at fs. At commit 460edda it took
93 s of the pytest suite on eight cores and 280 s alone under ``taskset
-c 0,1``, and the whole CI run took 387 s on eight cores; the two-core CI
run was not repeated there.

The hysteresis bench adds twenty ngspice runs to ``signoff run`` (about
30 s each, most of it gmin stepping at the sweep points) and the fault
run five more, and ``tests/test_hysteresis.py`` and
``tests/test_schmitt_sizing.py`` add about 40 s of ngspice to the pytest
suite. The sizing studies of section 4 and ``make compare`` are not part
of CI. The Schmitt study took 8.3 minutes on four sessions, the NAND3 and
NOR3 study 22 minutes on four cores, most of it the fs and sf screen of
3102 schematics, and ``make compare`` takes 50 s.
