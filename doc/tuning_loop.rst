Tuning loop
===========

The Gm cell turns VF2 into the conductance that the loop tunes. M1 and M2 are diode-connected triode
units with their sources joined at VS, and the tail M7 takes its gate from VF2. One array of PMOS
sources feeds M1, M2 and M101 from VDD, and the Gm CMFB sets their gates so that VS sits on MID, the
midpoint of the OTA's averager. The reference mirror pushes I_R into M1's drain and pulls I_R out of
M2's drain. M101 is a third triode unit with its source at VS. The VTUNE amplifier drives its gate,
and the gates of M1'p and M1'n, so that M101's drain sits at the common mode of M1's and M2's drains.
A matched source follower buffers each diode drain for C1, and a third buffers M101's drain as V_cm.
Every bias comes from the cell's IBIAS input through drawn mirrors, so the cell holds no ideal
element. The schematic is ``xschem/gm_cell.sch``, and every size comes from the sizes source.

This note covers the first part of step 4 of the plan's order of work. The integrator, the clocks,
the low-pass and the converter do not exist yet, so the held bench stands in for them with a servo
on VF2.

Ports
-----

==================  ==================================================================
port                use
==================  ==================================================================
VDD, VSS            supply and ground
IBIAS               bias current in, one OTA unit (12.4 uA) into the diode of eight bias units
VF2                 the tail's gate, from the converter (from the held bench's servo here)
MID                 the OTA's averager midpoint, which VS follows
VS                  the source node of M1, M2 and M101
VTUNE               the VTUNE amplifier's output, to M101 and the M1' gates
DRAIN1, DRAIN2      M1's and M2's drains, where the reference mirror's I_R copies enter
FOLLOWER1/2, VCM    the followers' outputs for C1, and V_cm from M101's drain
==================  ==================================================================

Schematic
---------

.. image:: ../build/schematic/gm_cell.svg

The bias branch stands at the left, then the Gm CMFB, the core with the PMOS sources on top, M1 and
M2 mirrored about VS and M7 below, M101 beside them, the VTUNE amplifier drawn as the CMFB's mirror
image, and the followers at the right. Each loop's compensation is drawn from its amplifier's output
to the node it drives through the core. ``make schematics`` draws it as ``build/schematic/gm_cell.svg``.

Devices and sizes
-----------------

Each device is a number of unit instances. The bias unit current is IBIAS over eight, 1.55 uA.

==================  ===========================  ======  ========================================
device              unit (W/L in um)             units   role
==================  ===========================  ======  ========================================
M1, M2, M101        nfet 1.2/4.8 (triode unit)   2       diodes and the tuned copy
M7                  nfet 2/2                     1       tail, from VF2
MS1, MS2, MS101     pfet 3.2/2                   20      PMOS sources, W/L 32 a device
MB, MBF             nfet 2/1                     8       IBIAS diode and its feed to MBP
MBP                 pfet 8/1                     8       PMOS bias diode, VBP
MCA, MCB            pfet 27/0.5                  4       Gm CMFB pair, 54 um2 a device, n-well on tail
MCT                 pfet 8/1                     1       Gm CMFB tail, one bias unit
MCLA, MCLB, MCMA    nfet 2/8                     1       NMOS mirrors of the Gm CMFB
MCPD, MCPO          pfet 8/4                     1       PMOS mirror to VPG
MVA; MVB1, MVB2     pfet_01v8_lvt 4/0.5          2; 1    VTUNE amplifier pair on VCM and on the followers
MVT                 pfet 4/1                     1       its tail, half a bias unit
MVLA, MVLB, MVMA    nfet 8/1                     1       its NMOS mirrors
MVPD, MVPO          pfet 8/4                     1       its PMOS mirror to VTUNE
MF1, MF2, MF101     nfet 5/0.5, body on source   2       followers
MFS1, MFS2, MFS101  nfet 2/1                     22      follower sinks, 34.1 uA each
CCMFB; CTUNE        MiM 8.5 x 8.5                24; 12  Miller capacitors, 3.6 and 1.8 pF at tt
RCMFB, RTUNE        xhigh poly 0.35 x 4, x 13.5  1       nulling resistors
==================  ===========================  ======  ========================================

- **Gm CMFB.** A symmetric OTA. VS is on MCA, whose NMOS mirror pulls VPG down, and MID is on MCB,
  whose current reaches VPG through the PMOS mirror, so a VS above MID raises VPG and the sources
  give less. The pair has the plan's 54 um2 a device for 1 mV of sigma.
- **VTUNE amplifier.** The same topology on the followers' outputs. VCM sits on two units and the
  two diode followers on one unit each, so the amplifier compares M101's drain with the mean of M1's
  and M2's through three matched level shifts, and its offset lands on M101's VDS. We use the
  low-threshold PMOS here. A pfet_01v8 pair at the followers' 0.55 V left its tail 0.09 V of VSD at
  ss_cold, and an NMOS pair on the drains themselves left no VDS under its PMOS loads at 1.62 V. The
  pair is 4/0.5 so that it sits in moderate inversion. At 27/0.5 its own VDS fell under 20 mV at
  ff_hot.
- **Compensation (review case D3).** Each loop has two high-impedance nodes. The VTUNE loop has
  VTUNE and M101's drain, and the Gm CMFB loop has VPG and VS. MiM units run from each amplifier's
  output to the other node through an xhigh poly resistor above 1/gm of M101 or of the PMOS sources,
  twelve in the VTUNE loop and 24 in the Gm CMFB loop. With six units the VTUNE loop kept 13 degrees
  at ff_cold with REC high, and with the VTUNE amplifier's tail at one bias unit it kept 36 degrees
  there. The first was a run of a hand netlist of this circuit and the second a run of the drawn
  schematic. The PMOS sources at 3.2 um a unit put four times the gate capacitance of 0.8 um units on
  VPG, and with twelve units the Gm CMFB loop then kept 32 degrees at ff_cold with REC high, in a
  schematic run of the loops bench. All three runs were made while the cell was drawn.
- **PMOS sources (review case C5).** The chop cancels the mismatch of M1's and M2's sources but not
  M101's. Hand sizing takes the narrowest unit that keeps the sigma of tau from the three sources
  within 0.9 % at every corner by Pelgrom's rule, which is 3.2 um at L 2 um, 0.874 % at ff_cold (the
  note Hand sizing, section PMOS sources).

Benches
-------

Both benches are command benches on one xschem bench, ``xschem/held_bench.sch``. It holds the OTA,
the reference mirror and the Gm cell with the coupler's network of the ota bench: Cin and Cf of four
MiM units each, M1'p and M1'n on VTUNE, the four recovery devices on RECG, cload and the top wiring
estimate. R_PARK holds RECG at VREF as with REC low. The N*I_R outputs end on sources at hand
sizing's summing-node level. The OTA is the bench's cell, so sign-off extracts it, and the Gm cell
and the reference mirror take their schematic netlists until the top cell is laid out.

- **held** (``characterise/held.tcl``). The runner first measures C1 of the drawn units at the
  corner from a 1 MHz AC run of four MiM units. The bench's control section then steps VF2 by the
  secant method, 14 steps at most, until the followers differ by the integrator's balance,
  (sink N*I_R + source N*I_R)/(f_clock C1), with the currents that the mirror's outputs carry. The
  runner fails a run whose servo does not balance within 1 uV. One operating point then gives VTUNE,
  VS less MID, M101's drain less the mean of M1's and M2's, the PMOS sources' least VSD, the supply
  current of the cell with IBIAS, and the VDS over VDSAT of every transistor of the cell
  (``margins.txt`` in each run's folder). tau comes from the coupler's gain at 0.5 and 1 MHz. We fit
  s/H with a real quadratic in s and take its root nearest the origin, since the phase at one
  frequency carries the OTA's far poles (tests held-1.1 to 1.8).
- **Operating points.** From hand sizing's nodesets, an operating point of the extracted OTA with
  the Gm cell goes through gmin or source stepping, and at some corners and VF2 it did not end. So
  the runner solves the bench in four ngspice runs (tests held-2.4 to 2.22).

  1. It solves the point at the servo's first VF2, 0.75 V, with the OTA's schematic netlist, which
     converges at every corner. The OTA's nets start from hand sizing's voltages and the reference
     mirror's gates from hand sizing's diodes. The rows held_start_window and loops_start_window hold
     the OTA's nets within their windows of those voltages (the note OTA, section Run time).
  2. It solves the extracted bench with every node set to that solution's voltage of its net, the
     pieces of an extracted net included.
  3. The servo starts from every node of the second solution as a nodeset and reaches each VF2 by a
     DC sweep from 0.75 V in steps of 10 mV at most, so that each point continues from the one
     before. Each secant step moves VF2 by 50 mV at most.
  4. It solves the held point at the servo's last VF2 from the node voltages of that point and runs
     the AC analyses.

  A solution with a node below ground or above VDD by more than 0.1 V fails the run.
- **loops** (``characterise/loops.tcl``). The runner copies the Gm cell's netlist and moves the
  gates of MVA off VCM and of MCA off VS, each onto a probe net, with a series voltage probe and a
  shunt current probe at the break, as test ota-6.1 does for the OTA's common-mode loop. After the
  held bench's servo it runs both probes of each loop with REC low, ties RECG to VTUNE and runs them
  again, and prints each phase margin. A loop with under 20 dB of gain at 1 kHz fails the run.

Held operating point
--------------------

The table gives the held bench's figures on the schematic, from ``signoff sim
signoff/accoupler.toml held --schematic`` on the commit that sized the PMOS sources for the spread
budget. The last four corners are the crossings that the configuration keeps.

================  ========  =======  ==========  ===========  ===========  =========  ========
corner            tau (ns)  VTUNE    VS - MID    M101 drain   source VSD   VDS margin  supply
                                     (mV)        error (mV)   (mV)         (mV)        (uA)
================  ========  =======  ==========  ===========  ===========  =========  ========
tt                31.09     1.2884   0.273       0.80         488.8        283.9      136.5
tt_cold           29.95     1.2983   0.273       1.93         479.6        315.6      134.1
tt_hot            31.88     1.2884   0.260       -0.33        488.3        203.8      139.8
ss_cold           30.20     1.3388   0.272       5.60         261.3        122.3      134.6
ss_hot            31.41     1.3545   0.229       3.09         244.7        157.7      142.2
ff_cold           29.21     1.2621   0.289       -1.90        693.6        289.1      133.8
ff_hot            31.93     1.2320   0.294       -3.62        721.9        109.1      138.3
ff_hot_1v62_high  31.82     1.2914   0.244       2.55         307.8        166.0      141.7
ff_hot_1v62_low   32.05     1.2315   0.305       -0.06        362.3        106.2      137.6
tt_hot_1v62_high  31.77     1.3212   0.237       2.72         278.0        172.7      141.8
tt_hot_1v98_high  31.46     1.3234   0.228       -0.78        635.7        170.2      142.7
================  ========  =======  ==========  ===========  ===========  =========  ========

- **tau.** 29.21 to 32.05 ns, inside 28.8 to 35.2 ns at every corner (project row tau_held). The
  cold corners sit lowest, as in hand sizing's seven-corner table.
- **Gm CMFB.** VS sits 0.23 to 0.31 mV above MID, inside the 1 mV of the project row
  held_vs_error.
- **VDS margin.** The least is 106.2 mV, on the VTUNE amplifier's pair at ff_hot_1v62_low, and MCT
  sets 122.3 mV at ss_cold. Every device of the cell keeps the project row's 50 mV.
- **M101's drain** sits within 5.6 mV of the diodes' common mode. At 0.0027 % of tau a mV of
  M101's VDS (the note Hand sizing, section Terms of the error budget) that is 0.02 % of tau.
- **Supply.** The cell with its bias draws 134 to 143 uA, of which the followers take 102 uA.

The same bench on the extracted OTA, from ``signoff sim signoff/accoupler.toml held`` on the same
tree, gives 29.13 to 31.91 ns, VS 0.23 to 0.30 mV above MID, and a least VDS margin of 107.8 mV at
ff_hot_1v62_low. Every corner's tau lies within 0.5 % of the schematic's.

Against hand figures
--------------------

Test held-3.1 runs the held bench at tt on the schematic and compares two figures with hand
values. The figures below are from ``make test`` on the commit that sized the PMOS sources.

- The followers differ by 48.127 mV, and 2*N*I_R/(f_clock*C1) with IREF = 0.45 uA, N = 0.2 and the
  measured C1 of 598.6 fF gives 48.114 mV. The M1 side sits above the M2 side. A factor of 2 or a
  swapped side of I_R would miss the test's 1 %.
- tau_held is 31.09 ns against hand sizing's 31.76 ns at tt, 2.1 % short. The OTA's finite
  bandwidth shortens tau by about that much in the plan's error budget, and the hand model leaves it
  out. The test holds 5 %.

Loops
-----

Phase margins in degrees, from ``signoff sim signoff/accoupler.toml loops --schematic`` on the commit
that sized the PMOS sources for the spread budget.

================  ===========  ============  ============  =============
corner            VTUNE,       VTUNE,        Gm CMFB,      Gm CMFB,
                  REC low      REC high      REC low       REC high
================  ===========  ============  ============  =============
tt                98.3         91.6          89.0          87.8
tt_cold           98.4         87.8          89.5          88.2
tt_hot            97.9         93.4          89.0          87.8
ss_cold           114.9        106.4         97.0          96.3
ss_hot            109.1        105.6         96.1          95.5
ff_cold           75.6         59.8          79.1          76.5
ff_hot            83.7         77.4          79.4          77.0
ff_hot_1v62_high  109.5        106.1         96.2          95.5
ff_hot_1v62_low   83.9         78.1          79.2          77.0
tt_hot_1v62_high  109.3        105.8         96.1          95.5
tt_hot_1v98_high  111.4        107.5         97.3          96.6
================  ===========  ============  ============  =============

Every loop keeps 59.8 degrees or more (project rows vtune_loop_pm, vtune_loop_pm_rec,
gm_cmfb_loop_pm and gm_cmfb_loop_pm_rec, 45 degrees). The recovery gates' 320 fF on VTUNE cost the
VTUNE loop up to 16 degrees at ff_cold, and the Gm CMFB loop loses 3 degrees or less with them. On
the extracted OTA, from ``signoff sim signoff/accoupler.toml loops`` on the same tree, every margin
lies within 0.3 degrees of the schematic's, the least 59.6 degrees at ff_cold with REC high.

Mismatch
--------

The held bench also runs on 30 fixed-seed samples at tt. The loop is not chopped, so its spread holds
the offsets that the I_R swap will cancel. On the schematic run above, and on the extracted run:

======================  ========  ========  ========  ========  ==========
figure                  least     greatest  mean      sigma     extracted
                                                                sigma
======================  ========  ========  ========  ========  ==========
tau (ns)                26.65     36.85     31.24     2.53      2.01
VS - MID (mV)           -4.53     5.14      0.00      2.19      1.86
M101 drain error (mV)   -21.63    14.59     -1.47     8.41      8.07
VDS margin (mV)         264.3     302.4     281.5     9.4       7.9
======================  ========  ========  ========  ========  ==========

- **tau.** Sigma is 8.10 % of the mean on the schematic and 6.32 % on the extracted OTA. The two
  runs draw their samples on netlists of another device order, so their samples differ. We scaled the
  plan's error budget to our sizes by hand. The unchopped terms come to about 3.1 % for the Gm
  pair's offset against the 48 mV swing (5.2 % at 4.5 um2, scaled to the 11.5 um2 unit) and about
  2 % for the M1 and M2 sources against each other, which enter at Ip/(2 I_R) on about 1 % of
  current mismatch at 3.2/2 um a unit. Both cancel under the chop. The terms that stay are M101's
  source against the others (0.874 % at most by hand sizing), M101 against M1' (about 1.2 %) and the
  Gm CMFB's offset. The 30 samples read above the root sum of these terms, by more than the about 13
  % that 30 samples leave on a sigma, and we have not yet split the samples' spread into its terms.
  The stretch row tau_held_spread holds sigma against the spread row's 1.67 % and misses. It stays on
  the pending list until the lock bench's samples carry the chopped figure.
- **Gm CMFB offset.** Sigma is 2.19 mV on the schematic and 1.86 mV on the extracted OTA, against
  the plan's 1 mV. At 0.35 to 0.99 % of tau a mV this is 0.7 to 2.2 % of tau, unchopped. The pair
  has the plan's area. The NMOS mirrors of 2/8 sit in strong inversion, and their mismatch referred
  to the pair's weak-inversion gm is the likely remainder. We have not yet run the samples with the
  mirrors resized to tell the two apart, and the pending list holds the case.

The OTA's fourth bias sink unit, its wider booster pairs (the note OTA, section Mismatch) and its
start-up came after these runs. With them, ``signoff sim signoff/accoupler.toml held`` on the
extracted OTA of the commit that added the start-up gives 29.13 to 31.90 ns at the eleven corners,
VS 0.23 to 0.30 mV above MID and a least VDS margin of 108.1 mV. ``signoff sim
signoff/accoupler.toml loops`` gives a least margin of 59.5 degrees, at ff_cold with REC high. On
the 30 samples tau's sigma is 7.06 % of the mean and that of VS less MID 1.77 mV, and 6.91 % and
1.66 mV on the schematic (``signoff sim signoff/accoupler.toml held --schematic``). Each change of
the extracted netlist's device order draws other samples with the same seeds.

Faults
------

The specification's fault "M1' width doubled" is the entry m1_prime_width_doubled. Its patch puts M1'
at two devices of the triode unit in the sizes source through triode(prime_devices), with M1
untouched, and the fault must fail the project row tau_held. In a copy with the patch applied, the
held bench on the extracted OTA at ss_cold (``signoff sim signoff/accoupler.toml held --corner
ss_cold --samples 0``) read 14.26 ns against the row's 28.8 ns, about half of tau as two M1' in
parallel give. The specification's own row spec:tau waits for the lock bench, and
todo:fault:m1_prime_width_doubled stays on the pending list until then.

Run time
--------

On the extracted OTA, in the runs above with eight corners or samples sharing the machine's eight
cores, the held bench took 70 s at tt, 96 s at ff_hot and 193 s at ss_cold, and 64 s for one
sample, where most of the time goes to the four operating points and the servo's sweeps. The
loops bench took 118 to 211 s a corner, ss_cold and ss_hot the longest. On the schematic the whole
held run of eleven corners and 30 samples took 53 s and the loops run 22 s. CI's time is in the
closing note of this step.

Not covered yet
---------------

- The Gm cell has no layout. M1, M2 and M101 go into the triode array and the rest into the top
  layout (todo:layout:gm_cell).
- The N*I_R outputs end at hand sizing's summing-node level of 0.8 V, where the plan now asks 0.55
  to 0.6 V (review case D1). The integrator's step moves both.
- The held bench runs its samples at tt only, not at ss_hot among the crossings.
- The Gm cell's own bias and amplifier nodes have no hand voltages. In ``signoff sim
  signoff/accoupler.toml held`` and ``loops`` on the commit that started the benches from hand
  sizing, the schematic solve went to gmin stepping at ff_hot_1v62_high, ff_hot_1v62_low, ss_hot and
  tt_hot_1v62_high, 4 of 41 held runs and 4 of 11 loops runs, and ended on true points. No extracted
  solve did.
