Matched-layout primitives
=========================

We draw every matched group of the coupler as one common-centroid array of identical units inside
its own guard ring, transistors in the common-centroid array and MiM capacitors in the capacitor
array. The primitives are Magic Tcl procedures under ``layout/lib/``, and each cell is a short
description under ``layout/cells/`` built from the one sizes source ``sizing/sizes.tcl``.

Placement
---------

Both arrays place their units with one procedure. A slot and its image through the centre of the
grid form a pair, and each device first takes whole pairs in turn from the centre outward, so the
units of every device share the centre and linear gradients cancel in both directions. A device
with an odd unit count takes the centre slot, so at most one device may be odd and only on a grid
with an odd number of slots. A request that cannot share one centre, such as two devices of one unit
each, fails with a message. Slots left over become dummies.

Pairs handed out in turn leave devices in runs, and a run leaves the x*y term of a gradient
uncancelled. Two devices of four units on two rows come out as AABB over BBAA, where the sums of x*y
about the centre are +2 and -2 unit pitches squared. So the procedure then trades units between
devices, two for two, where both pairs have the same vector sum, which keeps every centroid on the
centre. A tabu search of at most 300 steps takes the grid whose second moments (x*x, y*y and x*y)
differ least between devices of equal unit count, and then the one with the fewest neighbouring
slots of one device. The pair above becomes BAAB over ABBA, with equal moments and x*y of 0 for
both (test placement-4.1). The search is deterministic, so a request always gives the same grid.
cc_pair and triode_array keep the grids they had, since with one pair a device every assignment has
the same moments.

Common-centroid array
---------------------

A cell description names the kit device, the unit W and L, the number of rows, the body net, the
ports, and each device with its unit count and its drain, gate and source nets.

- **Placement.** As in the section Placement, the first device listed starting nearest the centre.
- **Units.** The kit's generator draws one unit (``nf 1``, no guard ring, gate contact on top). All
  units stand in the same orientation, each on its own diffusion with the same surroundings.
- **Dummies.** Each row ends in a dummy unit at both sides. Spare slots of the grid become dummies
  too. A dummy has drain, gate and source on the body net, so LVS drops it as a shorted dummy.
- **Routing.** Above each row runs a channel of metal2 tracks for the gates and below it a channel
  for the sources and drains, one track a net. Metal1 straps rise from each gate and fall from each
  source and drain to their tracks, so no metal runs over a channel. A metal1 spine for each port
  joins the tracks of its net beside the array and carries the port label. Body tracks run onto the
  ring at both ends.
- **Symmetry.** The description may put the spines of chosen ports at the right, so that the two
  halves of a differential circuit are wired as mirror images, and may give the order of the
  tracks, repeating the body net to add shield tracks between sensitive nets.
- **Guard ring.** A closed ring of tap, local interconnect and metal1 surrounds the array: p-tap
  around nfets, n-tap in an n-well around pfets.
- **Netlist.** The netlist writer works from the description alone, never from the layout. It
  writes one kit device instance for each unit and each dummy, with no multiplier.

Cells
-----

``cc_pair`` is the pair of the OTA and the mirrors, two devices of two units each in two rows. Until
the OTA is sized it holds a unit of the PMOS input pair at the short length the headroom plan needs
(W 5 um, L 0.15 um). It proves the n-tap ring and a unit whose gate pad is wider than its gate.

============  ==============================================================
port          net
============  ==============================================================
DA, GA        drain and gate of device A
S             common source
DB, GB        drain and gate of device B
VDD           n-well, ring and dummies (VSS for an nfet pair)
============  ==============================================================

``triode_array`` holds the nine matched triode devices of the coupler and its tuning loop, each of
two units of W 1.2 um and L 4.8 um, which make the device of W 2.4 um and L 4.8 um that hand sizing
chose (see the note Hand sizing, section Triode unit).
The placement puts M101 in the centre column with M1'p and M1'n beside it, then M1 and M2, then the
recovery devices. Each P-side device sits at the mirror image of its N-side twin, so the N-side
ports take their spines at the right. A VSS shield runs between each output track and its summing
node track, because their coupling adds to Cf.

============  ==============================================================
port          net
============  ==============================================================
D1            drain and gate of M1 (diode)
OUTP, SUMP    M1'p and the P-side recovery devices, between the OTA output and its summing node
D2            drain and gate of M2 (diode)
OUTN, SUMN    M1'n and the N-side recovery devices
VS            sources of M1, M2 and M101
D101          drain of M101
VTUNE         gates of M101, M1'p and M1'n
VREC          gates of the four recovery devices
VSS           substrate, p-tap ring and dummies
============  ==============================================================

Capacitor array
---------------

A cell description names the kit's MiM device (cap_mim_m3_1), the side of the square unit, the
number of rows, the body net, the ports, and each capacitor with its unit count and its top and
bottom plate nets. It may give the order of the tracks in a channel and the spines of each side,
and may repeat the body net in either to add shields.

- **Units.** The kit's generator draws each unit, metal3 bottom plate, MiM and metal4 top plate,
  with the bottom-plate contact at its right. Every unit is its own instance in the layout and in
  the netlist, with no merged plates and no multiplier, so the extracted netlist lists one MiM a
  unit. The cfsweep bench relies on this when it scales every MiM instance.
- **Dummy ring.** The placement sits inside a closed ring of dummy units, a row above and below and
  a unit at both ends of every row. Both plates of a dummy are on the body net.
- **Spacing.** Neighbouring bottom plates are 1.2 um apart, so that each MiM keeps the kit's 1.34 um
  from the metal3 of any other unit or track (capm.11).
- **Routing.** Between the rows runs a channel of metal3 tracks, one a net. A metal4 strap rises
  from the middle of each top plate to its track in the channel above, and falls from each
  bottom-plate contact to its track in the channel below. A channel holds a body track at both
  edges, the bottom-plate tracks of the row above, a body track, and the top-plate tracks of the
  row below. No track runs beside the bottom plates of a row, and the plates of one capacitor are
  shielded from each other. Metal4 spines at both sides join the tracks of each net and carry the
  port labels. Nothing but the array's own plate wiring runs on metal3.
- **Top-plate cover.** The top plate's contact and metal4 cover a stripe of 10 % of the MiM's
  width. Magic counts metal4 over metal3 as wiring capacitance even where the MiM's top plate
  shields it. On one unit of 8.5 um this count is 6.98 fF (4.65 %) at full cover and 1.79 fF
  (1.19 %) at 10 %, in a Magic extraction of the unit alone (test mim_array-4.2).
- **Guard ring.** The guard-ring primitive draws a p-tap ring around the array, and the body tracks
  reach it through via2 and via1 at both ends.
- **Netlist.** The netlist writer works from the description alone, top plate first, one kit
  instance for each unit and each dummy.

``capacitor_array`` holds C1 and Cf of both sides of the tuning loop and the coupler, and Cin of
both sides, each of four units of 8.5 um square, 150.1 fF, as hand sizing chose (the note Hand
sizing, section Unit MiM capacitor). Every bottom plate is on the low-impedance side of its
capacitor, the follower output for C1, the OTA output for Cf and the input for Cin, and every top
plate is on a summing node. The bottom plate has the larger capacitance to the substrate, and on a
low-impedance node it only loads a driver, where on a summing node it would lower the feedback
factor and add to the noise gain.

============  ==============================================================
port          net
============  ==============================================================
INP, INN      coupler inputs, bottom plates of CINP and CINN
OUTP, OUTN    OTA outputs, bottom plates of CFP and CFN
SUMP, SUMN    summing nodes, top plates of CINP and CFP, and of CINN and CFN
F1, F2        follower outputs of the M1 and M2 sides, bottom plates of C1P and C1N
X1, X2        integrator sides of C1P and C1N, their top plates
VSS           substrate, p-tap ring, dummies and shields
============  ==============================================================

The placement is four rows of six inside the ring. Every capacitor's centroid is the centre, and
each C1 unit has a Cf unit of its side beside it (tests mim_array-1.1 and placement-4.3). The
moments in unit pitches squared spread by 2 in x*x, 0 in y*y and 5 in x*y between the six
capacitors, 7 in all, against 35 for the pairs as first handed out (tests placement-4.2 and
placement-7.2).

::

    CFN   C1N   CINP  CFP   C1P   CINN
    C1P   CINN  CFP   C1N   CINP  CFN
    CFP   CINN  C1P   CFN   CINP  C1N
    CINP  C1N   CFN   CINN  C1P   CFP

The top-plate spines stand at the left and the bottom-plate spines at the right, so that no track
crosses a spine of its capacitor's other plate. In the channels a VSS track separates the inputs
from the outputs, the outputs from the loop's nets, the loop's clocked top plates from the summing
nodes, and SUMP from SUMN. The spines are shielded in the same way.

Capacitance of the extracted array
----------------------------------

``make`` extracts the array with ``signoff extract`` and measures it in ngspice at 1 MHz at tt
(``characterise/capacitance.tcl``). Each port in turn carries 1 V of AC while the others sit at
AC ground, and the currents in the other ports' sources give the capacitance between every two
ports. ``characterise/capacitors.tcl`` takes each capacitor as the capacitance between its two
plates and writes ``build/capacitance/capacitor_array/report.txt``.

The hand value of a unit is 2.00 fF/um2 over the drawn side less the kit's 0.025 um shrink, and
0.19 fF/um around it, 150.09 fF, so 600.37 fF for four units. Test capacitors-3.1 compares each
capacitor with it within 2 %.

===========  ==========  ==========  ==============
capacitor    extracted   hand        difference
===========  ==========  ==========  ==============
C1P          607.80 fF   600.37 fF   +1.24 %
CFP          607.80 fF   600.37 fF   +1.24 %
C1N          607.80 fF   600.37 fF   +1.24 %
CFN          607.94 fF   600.37 fF   +1.26 %
CINP         607.94 fF   600.37 fF   +1.26 %
CINN         607.80 fF   600.37 fF   +1.24 %
===========  ==========  ==========  ==============

C1P/CFP is 1.00000 and C1N/CFN 0.99978. Magic puts 1.79 fF between the plates of one unit beside
the MiM device (test mim_array-4.2), so 7.1 fF of the 7.4 fF above the hand value is its
metal4-over-metal3 count over the top-plate stripes. The rest, 0.3 fF, is wiring.

The extracted netlist joins the substrate, the ring, the dummies and the shields in VSS, so each
net's capacitance to VSS below is an upper bound of its plate-to-substrate capacitance. The plates
alone, in the extraction of one unit, give 3.09 fF a unit from the bottom plate to the substrate
and 0.24 fF from the top plate, so 12.3 fF for the bottom plates of a capacitor and 1.0 fF for its
top plates. The rest is tracks, straps, spines and shields.

=======  ==============  ============
net      to VSS (fF)     total (fF)
=======  ==============  ============
INP      44.8            677.3
INN      41.3            673.6
OUTP     64.9            678.1
OUTN     67.2            680.3
SUMP     73.1            1291.0
SUMN     68.6            1286.7
F1       40.3            670.8
F2       45.0            675.2
X1       30.7            658.3
X2       35.3            662.9
=======  ==============  ============

The summing nodes and the outputs carry the most, because their tracks and spines have shields on
both sides. Between the sides, the largest couplings are INP to INN (19.0 fF), X1 to X2 (18.5 fF) and
F1 to F2 (16.9 fF), where no shield runs. SUMP to SUMN is 0.64 fF, and each summing node couples
by at most 0.44 fF to any net of the loop.

The spacing-cut fault
---------------------

The specification's fault of a spacing cut in the capacitor array is the patch
``tests/faults/capacitor_array_spacing_cut.patch``. It moves the unit in row 1, column 1 0.3 um
towards its left neighbour, which leaves its MiM 1.1 um from the neighbour's bottom plate. Its
build remakes the layouts, and drc of capacitor_array must fail. In the sign-off run Magic's rules
report 45 violations of capm.11 there.

Structure check
---------------

Extraction cannot see whether a matched group still shares one centre, whether a row end lost its
dummy or whether a guard ring is broken, so ``make structure`` checks these on every matched cell.
``layout/flatten.tcl`` reads the cell's GDS back into Magic, flattens it and extracts the flat cell.
``layout/structure.tcl`` then reads only that flat .mag and its .ext device records. From the cell
description it takes the group's membership, the terminal nets of each device, and the body net.

- **Centroids.** Each device record is a unit, placed at the centre of the device layers that hold
  its point (the channel, or the MiM). Units are told apart by gate and the unordered source and
  drain, or by top and bottom plate. Devices on the same nets, such as MRP0 and MRP1, are one
  device of the layout and share one centroid. Each device's centroid must lie on the group's
  common centre within one grid step (0.005 um) on each axis, as the plan's Layout section asks.
  The bound is compared in whole grid units, so a centroid exactly one step off passes.
- **Rows.** Units whose regions overlap in height form a row, and the height that most of them
  share is the row's line. A unit off its row's line is a break that names the unit, the row and
  the offset. A row whose units stand on two heights in equal numbers has no line, which is a
  break too.
- **Dummies.** A dummy has every terminal on the body net. Both ends of every transistor row must
  be dummies. In a capacitor array the first and last rows must be dummies with a unit in every
  column, and every row must begin and end with a dummy in the first and the last column, so the
  dummy ring is closed unit by unit. Columns are formed like rows, from units that overlap across.
- **Guard rings.** A piece of tap whose bounds hold devices is a ring. A fill starts outside the
  ring and runs on a grid cut at every edge, so a gap of one grid step lets it through. It runs
  once with the ring's tap as the only wall and once with the metal1 that lies on that tap. If it
  reaches a device, the ring is open. Every device must also lie inside a ring.

A unit on nets of no device and no dummy is also a break. A missing or unreadable file, a subcell
in the flat layout, a cell without devices and a description without a group fail the check.

The figures below come from ``make structure`` on the commit that bound the centroids to one grid
step, which took 1.7 s for the three cells with Magic. All three cells show a worst centroid offset
of 0.0000 um.

===============  =====  =======  ====  ===========  ===============
cell             units  dummies  rows  guard rings  result
===============  =====  =======  ====  ===========  ===============
cc_pair          8      4        2     1            pass
triode_array     22     4        2     1            pass
capacitor_array  48     24       6     1            pass
===============  =====  =======  ====  ===========  ===============

Test structure-5.1 builds the triode array, runs the check's reading of it, and compares each
device's units and centroid with the placement that the description gives.

Cases of the check
~~~~~~~~~~~~~~~~~~

A random draw of layout mutations against the first version of the check found four weaknesses.
We wrote a case for each in ``tests/cases/`` before changing the check, and ran that first version
on them. The table gives what each case found then and what the check reports now.

=========================  ==============================  ==================  ================================
case                       change                          first version       now
=========================  ==============================  ==================  ================================
``structure_step_past``    a unit of MA moved 5 grid       passed              MA and MB 0.0063 um off, past
                           steps, centroids 0.00625 um                         one grid step (structure-2.11)
                           off
``structure_step_at``      the same unit moved 4 grid      passed              passes at exactly one grid step
                           steps, centroids 0.005 um off                       (structure-2.10)
``structure_off_row``      a unit of MA moved 0.01 um up   no dummy at either  the unit of MA 0.010 um off the
                                                           end of a row of     line of its row (structure-3.5)
                                                           its own
``structure_mim_gap``      the second dummy of the ring's  passed              the top row has no unit in that
                           top row removed                                     column (structure-3.12)
``structure_trade``        MA and MB trade their top-row   passed              both centroids 0.075 um off
                           units                                               (structure-2.12)
=========================  ==============================  ==================  ================================

Two more cases cover the new rules: ``structure_row_tie``, a row with two units moved up, which
has no line (test structure-3.6), and ``structure_mim_side``, a middle row without its left dummy,
which breaks the ring's left side and the row's end (test structure-3.13).

Tests structure-5.2 to 5.5 change the flat files of the built triode array in the same ways. A
unit of M1 moved 0.145 um across, as the review moved a CINP unit of the capacitor array, puts M1
0.0644 um off the centre and, through the common centre, every other device more than one grid
step off. A unit moved 0.01 um up is off its row's line and nothing else. Moved 0.27 um up it is
still named in its own row, which keeps both its dummies. M1 and M2 trading a unit put both
centroids 11.56 um off, two pitches each.

The ring and dummy faults
-------------------------

Two faults of the specification are caught by the structure check, each run as ``make structure``
on a patched copy after ``make layouts``.

- ``tests/faults/guard_ring_segment_deleted.patch`` leaves out the top segment of every guard ring
  in all its layers. The check finds all three rings open on tap and on metal1. Magic's full rules
  also catch it, with 14 violations of LU.2 in triode_array, where some n-diffusion is then more
  than 15 um from the p-tap. lvs passes.
- ``tests/faults/pair_dummy_removed.patch`` drops the dummy at the right end of the last row in
  the common-centroid generator. Layout and netlist lose it alike, so drc and lvs pass, and only
  the structure check finds the row end of cc_pair and triode_array without its dummy.

We ran drc and lvs on each patched copy with ``signoff run --only drc,lvs`` to get these findings.

Results
-------

The figures below come from ``signoff run signoff/accoupler.toml`` on the commit that added the
capacitor array. All three cells pass drc (KLayout deck and Magic's full rules), lvs and pex there.

===============  ================  ===========  =============  ===========
cell             size (um)         area (um2)   devices        wiring (fF)
===============  ================  ===========  =============  ===========
cc_pair          10.88 x 21.44     233.3        4 + 4 dummy    54.1
triode_array     70.85 x 22.21     1573.6       18 + 4 dummy   190.1
capacitor_array  107.15 x 128.47   13765.6      24 + 24 dummy  630.4
===============  ================  ===========  =============  ===========

The wiring of the capacitor array includes Magic's count of 1.79 fF over the top-plate stripe of
each of the 24 capacitor units, 43 fF in all. The dummies' count lies between two VSS plates and
drops out.

In the extracted netlist of the triode array from that run, the wiring capacitance between each
output and its summing node is 1.6 fF on the P side and 2.2 fF on the N side, about 0.3 % of Cf.

What is not covered yet
-----------------------

- The capacitor array is measured at tt only. The cfsweep bench scales it in step 5.
- The ports are labelled on spines inside the ring. The top layout reaches them on metal2 over the
  ring.
