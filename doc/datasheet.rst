.. ======================================================================
.. datasheet.rst             KISMA cell library datasheet
.. ======================================================================

====================
KISMA Cell Library
====================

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

The cells of the first stage are listed below. Areas are those that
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
e4787a5.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15

   * - Cell
     - dy, n-diffusion (um)
     - dy, p-diffusion (um)
   * - ``kisma__inv_1``
     - 0.440
     - 0.215
   * - ``kisma__tie_1``
     - 0.440
     - 0.495
   * - fill cells
     - none
     - none

The worst dy is 0.495 um, from the tie cell's pFET, which sits in the lower
half of the well. The largest pitch that meets the rules is then
30.15 um, or 65 sites (29.90 um). ``tapcell -distance 14`` places taps at an
in-row pitch of 28 um rounded down to whole sites, which is 60 sites
(27.60 um), because ``-distance`` is half the in-row pitch. At that pitch d
is 13.72 um, which leaves 1.28 um of margin. The architecture's estimate of
dy (about 2.2 um) assumed a tap only under the rails, and the drawn tap
reaches the nFET bands and the middle of the well, so the margin is larger
than the 0.9 um first estimated.

Alternate rows start their taps half a pitch in, so ``-endcap_master
kisma__tap_1`` also places a tap at both ends of every row. The routed block
is the final check, with Magic's full rules, and comes with the test block.

4 Inverter Sizing
=================

At 0.40 V both devices are in weak inversion, and the skewed corners move
the switching point far from mid-supply. In the fs section of the kit's
models the lvt nFET is the weak device, so fs sets the sizing. The noise
margin at fs grows with nFET width, and the pFET width hardly matters above
1.28 um. ``kisma__inv_1`` therefore has two nFET fingers of 0.785 um, the
widest that a row holds, and one pFET of 1.28 um. The table gives the
switching point and the MEC noise margin of two inverters back to back,
from ``$PYTHON_EXE study/sizing/inv_1_check.py --extract`` at commit
d747d77, for the schematic and for the netlist that ``signoff extract``
writes.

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

5 Comparison with the Kit
=========================

The kit's ``sky130_fd_sc_hd__inv_1`` was simulated beside ``kisma__inv_1``
at tt, 25 C and 0.40 V, each driven by a copy of itself and loaded by four
copies of itself, by ``$PYTHON_EXE study/sizing/kit_compare.py`` at commit
d747d77. Both are schematics without wiring or junction capacitance. The
energy is all the charge drawn from the cell's supply over one input cycle,
times VDD.

.. list-table::
   :header-rows: 1
   :widths: 35 12 18 22

   * - Quantity
     - Unit
     - ``kisma__inv_1``
     - ``sky130_fd_sc_hd__inv_1``
   * - Rise delay, 50 % to 50 %
     - ns
     - 287
     - 11392
   * - Fall delay, 50 % to 50 %
     - ns
     - 251
     - 6132
   * - Energy per cycle, FO4
     - fJ
     - 1.98
     - 1.03
   * - Leakage, input low
     - pA
     - 0.74
     - 0.03
   * - Leakage, input high
     - pA
     - 6.01
     - 0.01
   * - Area
     - um2
     - 7.51
     - 3.75

The inverter is 25 to 40 times faster than the kit's at the same supply,
because the lvt nFET and the standard pFET carry far more current at 0.40 V
than the kit's standard nFET and high-threshold pFET. It loses on area and
energy. Its FO4 load is larger (10.7 fF against 5.6 fF), and a double-height
cell of three sites is twice the kit's three-site cell. Its leakage is also
higher, by the same device choice that makes it fast. The cell therefore
stands in ``signoff/pending`` as ``compare:kisma__inv_1:area``,
``compare:kisma__inv_1:energy`` and ``compare:kisma__inv_1:leakage``.

The fall delay was compared with the hand calculation C x VDD/2 / I, from the charge that
leaves the load (10.67 fF) and the pull-down current at half supply
(12.43 nA). The estimate of 172 ns is 1.46 times short of the simulated
251 ns, which is the expected effect of the ramp input. The energy was
checked as C x VDD^2 of the load alone, 1.71 fJ, which is 86 % of the
simulated figure; the rest is the cell's own drain capacitance, crowbar
current and leakage.

6 Build and Test Time
=====================

The whole CI run, ``bash .ci/run`` on a clean clone, builds the seven
cells, runs the tcltest and pytest suites and the tap spacing check, and
ends with ``signoff run signoff/kisma.toml``. It was timed at commit
f4d10d2 on the 8-core machine and again restricted to two cores.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15

   * - Run
     - 8 cores (s)
     - 2 cores (s)
   * - ``make test`` inside CI
     - 13
     - 16
   * - ``bash .ci/run``, wall time
     - 14
     - 17

The two-core figure is from ``taskset -c 0,1 bash .ci/run``. The sizing
sweep of section 4 is not part of CI. It holds 1,375 inverters per corner
and took about 4 minutes on six cores, with about 2.6 GB per corner.
