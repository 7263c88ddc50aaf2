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

Mirrored placement
~~~~~~~~~~~~~~~~~~

The two halves of a differential circuit must also see equal wiring, which a centroid alone does not
give. The mirrored placement takes devices in pairs, such as M1 and M2 of the OTA's input pair, and
places each device of a pair as the other's mirror image about the grid's vertical axis while every
device keeps the centre.

- The four slots (r, c), (r, C-1-c), (R-1-r, c) and (R-1-r, C-1-c) form an orbit. A pair takes a
  whole orbit, its first device on one diagonal and its second on the other, so the grid has an even
  number of rows and each count is even.
- The first device takes the slots where row plus column is even. On an even grid the pair becomes
  a checkerboard (test placement-8.1).
- A device of its own takes whole orbits, or the two slots of an orbit in the middle column of a
  grid with an odd number of columns (test placement-8.3).
- Devices take orbits in turn from the centre outward, and slots left over stay spare.

Bias devices of one unit have no centre to share. The cell fills them into spare slots by hand, and
the description lists them outside the group's matched devices. A group may also give its slots row
by row, which the primitive checks against every device's unit count.

Common-centroid array
---------------------

A cell description names the kit device, the unit W and L, the number of rows, the body net, the
ports, and each device with its unit count and its drain, gate and source nets.

- **Groups.** A description may hold several groups in place of one, stacked from the top. Each
  group has its own unit, rows, devices and placement, and stands centred on the widest. The groups
  share the channels at their seams, the spines and the ring.
- **Placement.** As in the section Placement, the first device listed starting nearest the centre.
- **Units.** The kit's generator draws one unit (``nf 1``, no guard ring, gate contact on top). All
  units stand in the same orientation, each on its own diffusion with the same surroundings.
- **Dummies.** Each row ends in a dummy unit at both sides. Spare slots of the grid become dummies
  too. A dummy has drain, gate and source on the body net, so LVS drops it as a shorted dummy.
- **Routing.** Above each row runs a channel of metal2 tracks for the gates and below it a channel
  for the sources and drains, one track a net. Metal1 straps rise from each gate and fall from each
  source and drain to their tracks, so no metal runs over a channel. A metal1 spine for each port
  joins the tracks of its net beside the array and carries the port label. Body tracks run onto the
  ring at both ends. A description may also name internal nets, which get a spine and a plain label
  but are no ports.
- **Row pitch.** The rows of one group stand at one pitch, so each channel between two rows of a
  group is as high as the fullest of them. Two rows keep their centroids at any pitch, but three do
  not. In the first build of the reference mirror, uneven channels put MN_NIR and MN_BIAS 0.1765 um
  and the other NMOS mirror devices 0.0235 um off their group's centre in y, as ``make structure``
  reported.
- **Symmetry.** The description may put the spines of chosen nets at the right, so that the two
  halves of a differential circuit are wired as mirror images, and may give the order of the
  tracks, repeating the body net to add shield tracks between sensitive nets.
- **Guard ring.** A closed ring of tap, local interconnect and metal1 surrounds the array: p-tap
  around nfets, n-tap in an n-well around pfets.
- **Netlist.** The netlist writer works from the description alone, never from the layout. It
  writes one kit device instance for each unit and each dummy, at its group's size, with no
  multiplier.
- **Mirrored rows.** Every unit has its source at the left and its drain at the right, so the
  straps of a unit and of its mirror image do not mirror. Where the description sets ``mirrored``,
  the units right of each row's middle stand flipped, and their straps are the mirror images of
  those at the left.
- **Alternating tracks.** A description may give several track orders, which the rows take in
  turn. The OTA swaps each P net with its N partner from one row to the next, so that both see the
  same neighbours in the channels.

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

Cascoded mirror
---------------

We draw a cascoded current mirror of one polarity with one procedure, ``cascoded_mirror::draw``, as
one common-centroid array inside one guard ring. Its description names the kit device, the body net,
which is also the source of every mirror device, the mirror gate, the ports, the mirror unit and the
outputs. Each output has a unit count and the net it drives.

::

    outputs {
        MN_IN   {units 10 d IREF cascode MNC_IN node XIN}
        MN_BIAS {units 4 d VCP}
    }

- **Cascoded outputs.** An output that names a cascode device and a node is a mirror device from the
  body to the node and a cascode device from the node to the output, whose gate is the mirror's
  cascode gate. The node is an internal net of the array, with its own spine and label.
- **Plain outputs.** An output without a cascode is one mirror device with its drain on the output.
  We use it where the headroom leaves no room for a cascode, as for the Gm cell's PMOS sources. A
  mirror of plain outputs alone has no cascode group.
- **Groups.** The mirror devices form one group at the mirror unit and the cascodes a second at the
  cascode unit. An optional bias group of its own unit holds the devices that the description lists
  with their nets, such as the diodes that set the cascode gates. Each group gives its rows, and the
  description may give the order of the groups from the top.
- **Spines.** The spines stand 0.65 um apart instead of 0.5 um. A metal3 line of 0.34 um, wide enough
  for a via2 and its enclosure, can then run over every spine and keep 0.3 um from the next (met3.2).
- **Netlist.** The netlist writer works from the description, one kit instance for each unit and each
  dummy at its group's size, with no multiplier.

``cascoded_mirror::draw_cell`` draws a cell of two mirrors, each as its own subcell in its own ring,
the second 1 um above the first. Both arrays start at x = 0, so a net that both mirrors carry takes
the same spine slot at the left in both, and a metal3 line over that spine joins them. Every other
port leaves on metal3 over its spine, down from the bottom mirror and up from the top one, and is
labelled on that line at the cell's edge. The body ports are labelled on metal1 over the outer strip
of their ring. A via2 on a track end over a spine gets a metal2 pad, since the track ends only
0.02 um past it (via2.4a). The cell's netlist is one flat subcircuit of both mirrors, as sign-off
extracts the flat layout.

Reference mirror
----------------

``reference_mirror`` copies IREF into I_R and N*I_R, sunk by an NMOS cascoded mirror and sourced by a
PMOS one, with the unit sizes and counts of the note Hand sizing, section Reference mirror.

- MN_IN takes IREF under its cascode MNC_IN, whose drain is the NMOS mirror gate, so the input sits
  at one VGS.
- MN_IR and MN_NIR sink I_R and N*I_R. MN_FEED feeds the PMOS input MP_IN, whose cascode's drain VGP
  is the PMOS mirror gate in the same way.
- MP_NIR sources N*I_R under its cascode. MP_IR sources I_R without one, since the M1 drain leaves it
  no room at ss_hot (the note Hand sizing, section Reference mirror).
- The diodes MNB and MPB set the cascode gates VCN and VCP. The plain output MN_BIAS feeds MPB, and
  MP_BN copies its current into MNB.

.. image:: ../build/schematic/reference_mirror.svg

The schematic ``xschem/reference_mirror.sch`` draws the NMOS mirror at the bottom over VSS and the
PMOS mirror at the top under VDD, each branch a column of mirror device and cascode with its output
at the column's end. The mirror and cascode gates run as wires across the branches, and the bias
diodes stand at the left. ``make schematics`` draws it, and the benches, as SVG under
``build/schematic``, which this note shows. Test schematic-7.2 holds its netlist to the devices and
nets of the earlier grid drawing.

============  ==============================================================
port          net
============  ==============================================================
IREF          reference current in, drain of MNC_IN and NMOS mirror gate
SOURCE_IR     I_R sourced by MP_IR
SINK_IR       I_R sunk through MNC_IR
SOURCE_NIR    N*I_R sourced through MPC_NIR
SINK_NIR      N*I_R sunk through MNC_NIR
VDD           PMOS sources, n-well, n-tap ring and PMOS dummies
VSS           NMOS sources, substrate, p-tap ring and NMOS dummies
============  ==============================================================

The NMOS mirror stands at the bottom with its mirror group lowest, and the PMOS mirror above it with
its mirror group highest, so that the two bias groups face each other. VCN, VCP and VGP take the first
three spines at the left in both mirrors and cross between them on metal3. IREF and the sinks leave at
the bottom and the sources at the top, all from spines at the right. The nodes of the IN and FEED
branches have their spines at the left and those of the IR and NIR branches at the right, so each
side of each mirror has about as many spines as the other.

The table gives the rows of each group. Columns count the placement, without the dummy at each row
end.

=======  ========  ========================================  ====  =======  =======================
mirror   group     devices (units)                           rows  columns  dummies
=======  ========  ========================================  ====  =======  =======================
NMOS     bias      MNB (2)                                   1     2        2
NMOS     cascode   MNC_IN, MNC_IR, MNC_FEED (10), MNC_NIR    1     32       2
                   (2)
NMOS     mirror    MN_IN, MN_IR, MN_FEED (10), MN_NIR (2),   3     12       6
                   MN_BIAS (4)
PMOS     mirror    MP_IN, MP_IR (10), MP_NIR (2)             2     11       4
PMOS     cascode   MPC_IN (10), MPC_NIR (2)                  1     12       2
PMOS     bias      MPB (2), MP_BN (4)                        1     6        2
=======  ========  ========================================  ====  =======  =======================

A mirror unit takes about 21 um of a row, so the mirror groups set the width and the rows of the NMOS
mirror group set the height of its ring. Magic's full rules keep every n-diffusion within 15 um of a
p-tap (LU.2), and the ring is the NMOS mirror's only tap. A first build with four rows of nine failed
LU.2 with 20 violations in the middle of the array, so the group takes three rows of twelve. The PMOS
mirror takes two rows of eleven, which makes it as wide as the NMOS mirror within 6 %.

The figures below come from ``signoff run signoff/accoupler.toml`` on the commit that added the
reference mirror and its bench. The block sizes are the bounding boxes of the two subcells in the
GDS that ``make layouts`` writes, as KLayout reads them.

============  ==================  ===========
block         size (um)           area (um2)
============  ==================  ===========
NMOS mirror   302.49 x 32.22      9746.2
PMOS mirror   284.39 x 23.86      6785.5
cell          302.49 x 56.95      17228.3
============  ==================  ===========

=================  ==============================================================
check              result
=================  ==============================================================
drc                no violation in the KLayout deck or in Magic's full rules
lvs                match against the xschem schematic's netlist
pex                2592 fF of wiring
structure          pass, 128 units, 18 dummies, 9 rows, 2 guard rings (``make structure``)
=================  ==============================================================

Most of the wiring capacitance is to VSS or VDD, whose tracks run the whole width of each array
beside every signal track. In the extraction of an earlier build IREF, the NMOS mirror gate with a
track in every mirror row, carried 451 fF of it. A LVS run of that build against the description's
own netlist matched too.

Bench of the reference mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: ../build/schematic/reference_mirror_bench.svg

The bench ``xschem/reference_mirror_bench.sch`` feeds IREF from an ideal current source of I_R and
holds each output on a voltage source. ``characterise/mirror.tcl``, sign-off's command for the bench
``mirror``, puts in front of it the corner's model header, the cell's netlist and the node voltages
that hand sizing gives for the corner (the note Hand sizing, section Reference mirror). The bench
solves an operating point with the I_R outputs at the low end, the middle and the high end of the
drain swing and the N*I_R outputs likewise on the summing nodes. It prints each output's ratio to
IREF and the cell's supply current, which includes the sourced outputs. The command takes each
output's worst ratio error over the three points as a magnitude, and fails where the bench held a
node more than 1 uV off the voltage asked for.

The table comes from the same sign-off run, on the extracted netlist. Errors are worst over the
three points, in percent of the nominal ratio, 1 for I_R and N = 0.2 for N*I_R. The project's rows
hold the N*I_R errors to 0.5 % and the I_R errors to 2 %.

========  ==========  ========  ===========  =========  ==============
corner    SOURCE_IR   SINK_IR   SOURCE_NIR   SINK_NIR   supply (uA)
========  ==========  ========  ===========  =========  ==============
tt        1.048       0.042     0.008        0.019      1.548
tt_cold   1.181       0.054     0.006        0.022      1.551
tt_hot    0.883       0.035     0.018        0.018      1.546
ss_cold   0.971       0.060     0.031        0.022      1.541
ss_hot    0.587       0.037     0.007        0.017      1.537
ff_cold   1.244       0.049     0.016        0.022      1.559
ff_hot    1.161       0.033     0.030        0.019      1.553
========  ==========  ========  ===========  =========  ==============

The cascoded outputs stay within 0.06 % at every corner. SOURCE_IR, the plain PMOS copy, reads 0.6
to 1.2 % high, because MP_IR sees 0.2 to 0.8 V across it where MP_IN sees about 0.2 V. Since the I_R
swap moves the two I_R outputs between M1 and M2, the swing that the loop balances follows their
mean, and tau follows N*I_R over that mean. The SOURCE_IR error is therefore worth about 0.5 % of tau
at most, which the lock bench will include.

On 30 fixed-seed mismatch samples at tt, N*I_R over IREF has a sigma of 1.29 % at SINK_NIR and 1.19 %
at SOURCE_NIR, against the stretch rows' 0.3 %. Both stretch rows miss and stand on the pending list.
A mirror unit is 40 um2 in moderate inversion, where the sigma falls only as one over the root of the
gate area, and the models end at L = 20 um. Reaching 0.3 % would take about 18 times the area.

Test mirror-7.1 compares the sigma with a Pelgrom estimate from the kit's threshold mismatch
coefficients, 3.356 mV um for the nfet and 5.856 mV um for the pfet over the root of each unit's area,
and gm/Id of one unit at tt. The sink's ratio moves with MN_NIR against MN_IN, and the source's with
MN_FEED against MN_IN and MP_NIR against MP_IN. The estimate is 0.88 % for the sink and 1.07 % for the
source. The test's own 30 samples of the schematic gave 1.07 % for both, and the sign-off samples of
the extracted cell above are 1.47 and 1.11 times the estimate, inside the factor of 1.5 that the test
holds. The estimate leaves out the cascodes and the bias devices, which act through the output
conductance alone.

Test mirror-5.1 runs the bench on a stand-in cell whose outputs copy IREF through controlled sources
with ratios of 1.012, 0.993, 0.2006 and 0.1990. The bench reads each back from its own output, the
errors of 1.2, 0.7, 0.3 and 0.5 %, and 0.5457 uA of supply current, the two sourced copies, as by
hand. A swapped output or a factor of 2 would show there. One run of the bench on the extracted
cell took 0.95 s.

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

Assembly of blocks
------------------

A cell of several matched blocks, such as the OTA, is drawn by ``layout/lib/assembly.tcl``. Its
description lists tiers from the top and the buses of each side.

- **Tiers.** A tier holds one block on the cell's vertical axis, or two blocks either side of it,
  the right one the mirror image of the left. A block is a common-centroid array in its own guard
  ring, or the OTA's averager (``layout/lib/averager.tcl``). Tiers stand 2 um apart, more than the
  1.27 um between n-wells of different nets.
- **Buses.** Vertical metal3 buses stand in a channel at each side of the widest block, the two
  sides as mirror images, nearest the blocks first. A P net and its N partner take the same slot on
  their sides. A net with a bus on each side has a metal4 line across the top of the cell that
  joins the two. The description may space the buses wider than the least pitch and give wider
  buses to chosen nets, such as the supplies.
- **Under the buses.** An array alone in its tier may stand under the buses, so that a long and low
  row costs the cell no width. The channels then stand off the other blocks alone. Only an array
  may, since it draws no metal3 and each of its exits runs along a track of its own net, so the
  buses pass over it. A block beside it would cross its tracks, so it stands alone (tests
  assembly-1.8 to 1.10). The OTA's start-up pull-up, 20 um long, stands so.
- **Exits.** A net leaves an array along one of its metal2 tracks, run straight out from its spine
  through the guard ring to its bus, and meets the bus through a via2. Of the net's tracks it takes
  the one nearest the other blocks' exits of the net, so the bus runs no farther than it must. The
  body net, which carries the block's supply current, leaves along every body track on the sides
  the block names.
- **Labels.** Each port is labelled on its bus, in the cell's port order, and every other net on a
  bus is labelled without a port.
- **Netlist.** The description netlist holds every block's units and dummies and the averager's
  devices. Test assembly-2.1 holds it equal to the xschem netlist of the OTA, dummies aside.

The averager draws two xhigh poly resistors as the kit's snake and two MiM units, all mirrored about
the axis inside one p-tap ring. Of the even segment counts whose snake Magic extracts within 0.1 % of
the resistor's length, it takes the one whose block comes closest to square, or no wider than a
given width. The OTA's snakes are 12 segments of 41.45 um, which Magic extracts as one resistor of
500.03 um. Its exits leave on metal2 and, for the midpoint, on metal4.

Structure check
---------------

Extraction cannot see whether a matched group still shares one centre, whether a row end lost its
dummy or whether a guard ring is broken, so ``make structure`` checks these on every matched cell,
and the size of every matched unit. ``layout/flatten.tcl`` reads the cell's GDS back into Magic,
flattens it and extracts the flat cell. ``layout/structure.tcl`` then reads only that flat .mag and
its .ext device records. From the cell description it takes each group's membership, the terminal
nets of each device, each group's body net and the W and L of its unit. A cell of two cascoded
mirrors has six groups and two bodies, VSS and VDD.

- **Centroids.** Each device record is a unit, placed at the centre of the device layers that hold
  its point (the channel, or the MiM). Units are told apart by gate and the unordered source and
  drain, or by top and bottom plate. Devices on the same nets, such as MRP0 and MRP1, are one
  device of the layout and share one centroid. Each device's centroid must lie on its group's
  common centre, the mean of that group's units alone, within one grid step (0.005 um) on each
  axis, as the plan's Layout section asks. The bound is compared in whole grid units, so a centroid
  exactly one step off passes.
- **Names.** A net that only a subcell labels comes out of the flattened layout named through the
  subcell's instance, as ``reference_mirror_n_0.XIN``. The check drops the path and keeps the name
  of the description.
- **Rows.** Units whose regions overlap in height form a row, and the height that most of them
  share is the row's line. A unit off its row's line is a break that names the unit, the row and
  the offset. A row whose units stand on two heights in equal numbers has no line, which is a
  break too.
- **Columns.** The units of a group stand on a grid of columns, the pitch that most neighbours in
  its rows share and the offset on that pitch that most of its units share. A unit off the grid is
  a break that names the unit, its offset and its column's line, as a unit off its row's line is
  named. A pitch or an offset that no majority shares is a break. A group of one unit a row has no
  pitch and is not held.
- **Orientation.** A unit's record lists its source and drain in the order that its drawing puts
  them. An array drawn from one unit lists them alike in every unit, and in a mirrored array the
  units right of the group's axis list them the other way round. The angled implants and halos of
  the kit make a unit's current direction part of its match, so each unit of a matched or mirrored
  device takes the orientation that most such units of its group share. A unit that does not is a
  break named with its device, its row and column among the group's units, and its place. A group
  whose units split evenly has no orientation, which is a break too.
- **Dummies.** A dummy has every terminal on one body net, VSS or VDD in a cell of two bodies. Both
  ends of every transistor row must be dummies. In a capacitor array the first and last rows must
  be dummies with a unit in every column, and every row must begin and end with a dummy in the
  first and the last column, so the dummy ring is closed unit by unit. Columns are formed like
  rows, from units that overlap across.
- **Sizes.** A matched array is only matched while its units are identical, and lvs merges parallel
  units within its size tolerance, so it does not see a unit of another size. Every unit of a
  matched or mirrored group must have the group's W and L, which the check reads from the w and l
  of the unit's device record, in internal units of 0.005 um. This holds the group's devices that
  no centre holds too, such as the OTA's bias units, and the MiM unit of a capacitor group. Every
  dummy beside such a group must have the group's W and L as well. A unit that differs is a break
  named with its device, its row and column among the group's units, its place, and its drawn and
  expected W/L. A dummy that differs is named the same way, with its row and column among the
  group's units and dummies.
- **Guard rings.** A piece of tap whose bounds hold devices is a ring. A fill starts outside the
  ring and runs on a grid cut at every edge, so a gap of one grid step lets it through. It runs
  once with the ring's tap as the only wall and once with the metal1 that lies on that tap. If it
  reaches a device, the ring is open. Every device must also lie inside a ring, and the units of
  one ring must share one body net, so that one ring around both mirrors, or a dummy of the other
  body inside a ring, is a break.

- **Matched devices.** A group may list the devices that its centre holds under ``matched``. The
  common centre is then the mean of their units alone, and the other devices, such as the OTA's
  bias units of one unit each, are held to no centre. They are still devices of the group.
- **Mirror pairs.** A group may list pairs under ``mirror``. Each device of a pair must have its
  centroid at the mirror image of the other's about the group's vertical axis, the mean x of all
  its units, and at the same height, within one grid step. For a pair alone in its group the axis
  is the pair's own middle, so only the height can break.
- **Boosters.** The OTA's booster pairs, MBBP with MBAP and MBAN with MBBN, are one unit each and
  no matched group, and nothing holds the P booster's block to the N booster's. A booster's offset
  moves its folding node and so the sinks' current only through their output conductance. On the
  schematic at ss_hot, 10 mV in series with MBAP's gate moved the OTA's offset by 1.36 mV, a
  seventh of the booster's own (a run of ``characterise/ota.tcl`` on a copy of the schematic
  netlist on the commit that added the orientation rule). One unit a device has no common centre.
  Two units of half the width a device could share one at the same load, but with the offset
  reaching the OTA's input at a seventh of its value we hold the pairs to no centre. Units traded
  between the two devices of one booster are therefore no break (test structure-13.1).
- **Resistors.** Magic writes a poly resistor as a record of its body node and its two ends. The
  check reads it, holds it to a guard ring alone and leaves it out of rows, centroids and dummies.
  MiM units of a group with no matched device, as the OTA's two bypass capacitors, are held to
  their guard ring and their mirror pair but not to a ring of dummies.

A unit on nets of no device and no dummy is also a break. A missing or unreadable file, a subcell
in the flat layout, a cell without devices, a description without a group, a block without a body
net, a group without devices, a pair or a matched device that the group does not hold, and a device
kind other than a transistor, a MiM or a poly resistor fail the check. So do a matched or mirrored
group without its W or L, a record of one of its units or dummies without w or l, and a w or l in any
record that is not a whole number above zero.

The figures below come from ``make structure`` on the commit that gave the OTA its fourth bias sink
unit, after the size rule came in. All five cells show a worst centroid offset of 0.0000 um. The
units count the dummies, and the units held to size count every unit and dummy that the size rule
holds.

================  =====  =======  =============  ====  ===========  ===============
cell              units  dummies  held to size   rows  guard rings  result
================  =====  =======  =============  ====  ===========  ===============
cc_pair           8      4        8              2     1            pass
triode_array      22     4        22             2     1            pass
capacitor_array   48     24       48             6     1            pass
reference_mirror  128    18       128            9     2            pass
ota               295    64       287            31    7            pass
================  =====  =======  =============  ====  ===========  ===============

The OTA's eight units left out are the booster pairs' four units and their four dummies, which no
matched device or pair holds.

Test structure-5.1 builds the triode array, runs the check's reading of it, and compares each
device's units and centroid with the placement that the description gives. Test structure-8.1 does
the same for every group of the reference mirror and checks that the rows of each group stand at one
pitch.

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
step off, and the unit itself 0.145 um off its column's line. A unit moved 0.01 um up is off its row's line and nothing else. Moved 0.27 um up it is
still named in its own row, which keeps both its dummies. M1 and M2 trading a unit put both
centroids 11.56 um off, two pitches each.

A second draw of 30 mutations of the OTA's and the reference mirror's layouts and schematics found
three kinds of layout break that the check passed, and drc and lvs passed them too. We wrote a case
for each before changing the check, as a change of the built cell's flat files at test time, and ran
the earlier check on them, which passed every one.

==========================================  ======================================================
case                                        now
==========================================  ======================================================
a unit of M1 left of the pair's axis with   the unit of M1 in row 8 and column 5 of group ota_pair
source and drain traded in place            pair has its source TAIL and drain FOLDN the other way
                                            round (structure-14.2)
the same right of the axis                  named in row 8 and column 9 (structure-14.3)
the same for a unit of MLP in the OTA's     named in row 3 and column 6 of group ota_sources
sources                                     source (structure-14.4)
the same for a unit of M1 in the triode     named in row 2 and column 7 of group triode_array
array, which is not mirrored                (structure-14.5)
a unit of MP_IR in reference_mirror_p       0.050 um off the line of its column (structure-14.7)
moved 0.05 um along its row
a unit of MNC_IN in reference_mirror_n      0.005 um off the line of its column, and -0.005 um the
moved one grid step, and one step back      other way (structure-14.8 and 14.9)
units of MBBP and MBAP traded               no break, since the boosters hold no centre
                                            (structure-13.1)
==========================================  ======================================================

Tests structure-14.6 and 14.10 cover the ties: half of ``structure_closed``'s units traded in place
leave no orientation, and half moved one grid step leave no pitch. Test structure-14.1 runs the
whole check on the built OTA, reference mirror and triode array, which pass. The hand-written cases
of this section listed the source and drain of some units in either order, as no rule read it. They
now list them as an array drawn from one unit does, source first, and the cases that move a unit
across (structure-2.1, 2.10, 2.11, 7.3 and 11.17) name the moved unit or its rows' pitch as well.
The guard-ring and pair-dummy faults are still caught (section The ring and dummy faults).

The groups and bodies of the cascoded mirror have cases of their own, small hand-written layouts of
two blocks or two groups.

============================  =========================================  ===================================
case                          layout                                     check
============================  =========================================  ===================================
``structure_groups``          two groups in one ring, each row on its    passes (structure-7.1). Read as one
                              own centre                                 group, all four centroids are
                                                                         0.0875 um off in y (structure-7.2)
``structure_groups_past``     a unit of MC in the second group moved 5   MC and MD 0.0063 um off their
                              grid steps                                 group's centre (structure-7.3)
``structure_bodies``          an nfet block in a p-tap ring under a      passes with two rings
                              pfet block in an n-tap ring, some nets     (structure-7.4 and 7.5)
                              named through a subcell
``structure_bodies_mixed``    a row-end unit with its gate on VDD and    no dummy at the row's right end
                              the rest on VSS                            (structure-7.6)
``structure_bodies_swapped``  the nfet row's left dummy on VDD           the p-tap ring holds both bodies
                                                                         (structure-7.7)
``structure_one_ring``        one p-tap ring around both blocks          the ring holds both bodies
                                                                         (structure-7.8)
============================  =========================================  ===================================

Tests structure-7.9 to 7.11 fail a block without a body net, a group without devices and a
description without blocks.

Sizes of units and dummies
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each cell description gives its groups' W and L in um from the sizes source. cc_pair, triode_array
and capacitor_array give them for their one group, the cascoded mirror and the OTA's arrays for each
group, and the averager gives its MiM side as both. The check turns them into whole grid units. It
fails a matched or mirrored group without them, and a size that is not a positive length on the
0.005 um grid, while a group that is neither needs none (tests structure-15.25 to 15.27).
Test structure-15.28 holds every group of the five cells to the sizes source.

A dummy stands beside the group of the nearest unit of a group in its row, by the distance between
centres. The top and bottom rows of a ring of dummy capacitors hold dummies alone, so a dummy there
takes the nearest unit in its column, and a corner of the ring, whose column holds dummies alone too,
the nearest unit of all.

A dummy as near to units of two groups of different sizes can't be the dummy of both, and is a break
of its own. Two groups of different sizes in one row therefore need a dummy of each size between
them. None of the five cells has such a dummy. On the flat layouts of ``make structure`` on the
commit that added the size rule, the only dummies with a unit of a group on both sides in their row
are one in the middle of a row of the OTA's source group, one in the middle of a row of its PMOS
cascode group, and the two between the booster blocks, whose groups share one size.

A random mutation run drew one of the 40 units of M2 in the OTA's input pair 4 um wide instead of
5 um, in the layout alone, and found that it passed lvs, which merges the parallel units within its
size tolerance, and the structure check. We wrote each case below before the size rule and ran the
earlier check on it, which passed every one. The two OTA cases are patches in ``tests/cases/`` that
the test applies to a copy of the layout Tcl before it builds and flattens the OTA from the copy.
The hand-written cases draw every channel alike and give each unit's size in its device record
alone, since the check reads each size there.

==================================  ======================================  =====================================
case                                change                                  now
==================================  ======================================  =====================================
``ota_pair_unit_narrow.patch``      the first unit of M2 in ota_pair        the unit of M2 in row 1 and column 1
                                    drawn 4 um wide                         of group ota_pair pair is drawn W/L
                                                                            4.000/0.150 um, not 5.000/0.150 um
                                                                            (structure-15.1)
``ota_pair_unit_long.patch``        the first unit of M1 in ota_pair        named in row 1 and column 2, drawn
                                    drawn 0.20 um long                      5.000/0.200 um (structure-15.2)
``structure_narrow``                a unit of MB one grid step narrower     named with its row, column and W/L
                                                                            (structure-15.3)
``structure_wide``                  the same unit one step wider            named the same way (structure-15.4)
``structure_long``                  a unit of MA one grid step longer       named the same way (structure-15.5)
``structure_short``                 the same unit one step shorter          named the same way (structure-15.6)
``structure_dummy_size``            a dummy one step wider and another      both named beside group case
                                    one step shorter                        (structure-15.7)
``structure_no_width``              a unit's record without w               fails as garbled (structure-15.8),
                                                                            but passes in a group that is
                                                                            neither matched nor mirrored
                                                                            (structure-15.10)
``structure_no_length``             a dummy's record without l              fails as garbled (structure-15.9)
``structure_size_garbled``          w=9.5                                   fails on reading (structure-15.11),
                                                                            as do abc, 0, 010, -10, an empty
                                                                            value and a w given twice
                                                                            (structure-15.12 to 15.17)
``structure_between_left``          a dummy between groups of 0.05 and      passes at the nearer group's size
                                    0.06 um, 0.025 um nearer the first      (structure-15.18). At the other's it
                                                                            is named beside the nearer group
                                                                            (structure-15.19)
``structure_between_right``         the same dummy 0.025 um nearer the      passes and breaks the same way
                                    second group                            (structure-15.20 and 15.21)
``structure_between``               the same dummy as near to both          a break that names both groups, in
                                                                            either order of the groups
                                                                            (structure-15.22). Groups of one
                                                                            size pass (structure-15.23)
``structure_mim_sizes``             dummies of the capacitor ring's top     three breaks, each beside group case
                                    row, bottom row and a corner, each      (structure-15.24)
                                    one step off in W or L
==================================  ======================================  =====================================

Test structure-15.29 runs the check on the five built cells, which pass and hold every unit and
dummy to size but the booster pairs'. Each OTA case builds a patched OTA. In a run of the structure
tests on the commit that added the size rule, tests structure-15.1 and 15.2 took 5.0 s and 3.8 s.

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
With the reference mirror, ``make structure`` on the patched copies also finds both of its rings open
on tap and on metal1, and the last row of each of its six groups without its right-end dummy.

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

- The orientation rule holds matched and mirrored devices only, so a bias unit of the OTA held to
  no centre may stand the other way round unseen. The column rule needs two units side by side in
  a group's rows, so the OTA's groups of one unit, such as MNP and MNH, are held to no column.
- The booster pairs' units and dummies are held to no size, as their groups hold no matched device
  and no pair.
- The capacitor array is measured at tt only. The cfsweep bench scales it in step 5.
- The ports of the arrays are labelled on spines inside the ring. The top layout reaches them on
  metal2 over the ring. The reference mirror's ports already leave its cell on metal3.
- The reference mirror's NMOS ring is its only p-tap, so LU.2 bounds the height of its mirror group
  to three rows. A tap row inside the ring would let the group take more rows and less width.
