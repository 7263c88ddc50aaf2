Matched-layout primitives
=========================

We draw every matched group of the coupler as one common-centroid array of identical unit
transistors inside its own guard ring. The primitives are Magic Tcl procedures under
``layout/lib/``, and each cell is a short description under ``layout/cells/`` built from the one
sizes source ``sizing/sizes.tcl``.

Common-centroid array
---------------------

A cell description names the kit device, the unit W and L, the number of rows, the body net, the
ports, and each device with its unit count and its drain, gate and source nets.

- **Placement.** A slot and its image through the centre of the grid form a pair, and each device
  takes whole pairs, so the units of every device share the centre of the array and linear
  gradients cancel in both directions. Devices take pairs in turn from the centre outward, the
  first device listed nearest the centre. A device with an odd unit count takes the centre slot,
  so at most one device may be odd and only on a grid with an odd number of slots. A request that
  cannot share one centre, such as two devices of one unit each, fails with a message.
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

Results
-------

The figures below come from ``signoff run signoff/accoupler.toml`` on the commit that rebuilt the
triode array from the hand-sized unit. Both cells pass drc (KLayout deck and Magic's full rules),
lvs and pex there.

==============  ================  ===========  ============  ===========
cell            size (um)         area (um2)   devices       wiring (fF)
==============  ================  ===========  ============  ===========
cc_pair         10.88 x 21.44     233.3        4 + 4 dummy   54.1
triode_array    70.85 x 22.21     1573.6       18 + 4 dummy  190.1
==============  ================  ===========  ============  ===========

In the extracted netlist of the triode array from that run, the wiring capacitance between each
output and its summing node is 1.6 fF on the P side and 2.2 fF on the N side, about 0.3 % of Cf.

What is not covered yet
-----------------------

- The structure check of centroids, row-end dummies and closed rings comes in step 2 with its
  faults.
- The ports are labelled on spines inside the ring. The top layout reaches them on metal2 over the
  ring.
