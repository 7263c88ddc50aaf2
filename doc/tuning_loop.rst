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
MS1, MS2, MS101     pfet 0.8/2                   20      PMOS sources, W/L 8 a device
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
CCMFB, CTUNE        MiM 8.5 x 8.5                12      Miller capacitors, 1.8 pF at tt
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
  VTUNE and M101's drain, and the Gm CMFB loop has VPG and VS. Twelve MiM units run from each
  amplifier's output to the other node through an xhigh poly resistor above 1/gm of M101 or of the
  PMOS sources. With six units the VTUNE loop kept 13 degrees at ff_cold with REC high, and with the
  VTUNE amplifier's tail at one bias unit it kept 36 degrees there. The first was a run of a hand
  netlist of this circuit and the second a run of the drawn schematic, both during this step.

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
  secant method, 12 steps at most, until the followers differ by the integrator's balance,
  (sink N*I_R + source N*I_R)/(f_clock C1), with the currents that the mirror's outputs carry. The
  runner fails a run whose servo does not balance within 1 uV. One operating point then gives VTUNE,
  VS less MID, M101's drain less the mean of M1's and M2's, the PMOS sources' least VSD, the supply
  current of the cell with IBIAS, and the VDS over VDSAT of every transistor of the cell
  (``margins.txt`` in each run's folder). tau comes from the coupler's gain at 0.5 and 1 MHz. We fit
  s/H with a real quadratic in s and take its root nearest the origin, since the phase at one
  frequency carries the OTA's far poles (tests held-1.1 to 1.8).
- **loops** (``characterise/loops.tcl``). The runner copies the Gm cell's netlist and moves the
  gates of MVA off VCM and of MCA off VS, each onto a probe net, with a series voltage probe and a
  shunt current probe at the break, as test ota-6.1 does for the OTA's common-mode loop. After the
  held bench's servo it runs both probes of each loop with REC low, ties RECG to VTUNE and runs them
  again, and prints each phase margin. A loop with under 20 dB of gain at 1 kHz fails the run.

Held operating point
--------------------

The table gives the held bench's figures on the schematic, from ``signoff sim
signoff/accoupler.toml held --schematic`` on the commit that added the Gm cell. The last four
corners are the crossings that the configuration keeps.

================  ========  =======  ==========  ===========  ===========  =========  ========
corner            tau (ns)  VTUNE    VS - MID    M101 drain   source VSD   VDS margin  supply
                                     (mV)        error (mV)   (mV)         (mV)        (uA)
================  ========  =======  ==========  ===========  ===========  =========  ========
tt                31.07     1.2885   0.236       0.80         488.8        283.8      136.5
tt_cold           29.86     1.2987   0.264       1.96         479.2        315.6      134.1
tt_hot            31.86     1.2885   0.193       -0.33        488.1        203.6      139.9
ss_cold           30.20     1.3388   0.253       5.60         261.3        122.3      134.6
ss_hot            31.55     1.3534   0.147       3.08         245.8        109.4      142.1
ff_cold           29.19     1.2622   0.287       -1.90        693.5        289.2      133.8
ff_hot            31.91     1.2321   0.237       -3.62        721.8        109.2      138.3
ff_hot_1v62_high  31.80     1.2916   0.175       2.55         307.7        166.1      141.7
ff_hot_1v62_low   32.03     1.2316   0.246       -0.06        362.2        106.4      137.6
tt_hot_1v62_high  31.64     1.3221   0.161       2.76         277.1        145.9      141.9
tt_hot_1v98_high  31.26     1.3250   0.155       -0.74        634.2        168.4      142.8
================  ========  =======  ==========  ===========  ===========  =========  ========

- **tau.** 29.19 to 32.03 ns, inside 28.8 to 35.2 ns at every corner (project row tau_held). The
  cold corners sit lowest, as in hand sizing's seven-corner table.
- **Gm CMFB.** VS sits 0.15 to 0.29 mV above MID, inside the 1 mV of the project row
  held_vs_error.
- **VDS margin.** The least is 106.4 mV, on the VTUNE amplifier's pair at ff_hot_1v62_low, and MCT
  sets 122.3 mV at ss_cold. Every device of the cell keeps the project row's 50 mV.
- **M101's drain** sits within 5.6 mV of the diodes' common mode. At 0.0027 % of tau a mV of
  M101's VDS (the note Hand sizing, section Terms of the error budget) that is 0.02 % of tau.
- **Supply.** The cell with its bias draws 134 to 143 uA, of which the followers take 102 uA.

In CI of the commit that added the Gm cell, on the extracted OTA, the held bench gave 29.11 to
31.87 ns at ten corners, and its servo did not balance at ss_cold, where an operating point failed
after eight secant steps. The rows stand on the pending list until the servo is mended.

Against hand figures
--------------------

Test held-3.1 runs the held bench at tt on the schematic and compares two figures with hand
values.

- The followers differ by 48.118 mV, and 2*N*I_R/(f_clock*C1) with IREF = 0.45 uA, N = 0.2 and the
  measured C1 of 598.6 fF gives 48.114 mV. The M1 side sits above the M2 side. A factor of 2 or a
  swapped side of I_R would miss the test's 1 %.
- tau_held is 31.07 ns against hand sizing's 31.75 ns at tt, 2.1 % short. The OTA's finite
  bandwidth shortens tau by about that much in the plan's error budget, and the hand model leaves it
  out. The test holds 5 %.

Loops
-----

Phase margins in degrees, from ``signoff sim signoff/accoupler.toml loops --schematic`` on the commit
that added the Gm cell.

================  ===========  ============  ============  =============
corner            VTUNE,       VTUNE,        Gm CMFB,      Gm CMFB,
                  REC low      REC high      REC low       REC high
================  ===========  ============  ============  =============
tt                102.3        96.1          77.6          72.7
tt_cold           103.4        93.3          78.8          73.6
tt_hot            101.0        96.9          76.1          71.3
ss_cold           117.6        109.6         87.1          84.2
ss_hot            110.7        107.4         84.2          81.5
ff_cold           83.4         67.1          66.7          55.3
ff_hot            88.8         83.5          64.6          55.3
ff_hot_1v62_high  111.6        108.4         84.9          82.1
ff_hot_1v62_low   88.8         83.9          64.9          56.1
tt_hot_1v62_high  111.3        108.0         84.6          81.9
tt_hot_1v98_high  113.4        109.7         85.5          82.7
================  ===========  ============  ============  =============

Every loop keeps 55 degrees or more (project rows vtune_loop_pm, vtune_loop_pm_rec, gm_cmfb_loop_pm
and gm_cmfb_loop_pm_rec, 45 degrees). The recovery gates' 320 fF on VTUNE cost the VTUNE loop up to
16 degrees at ff_cold, and the Gm CMFB loop loses up to 11 degrees with them.

Mismatch
--------

The held bench also runs on 30 fixed-seed samples at tt. The loop is not chopped, so its spread holds
the offsets that the I_R swap will cancel. On the schematic run above:

====================  ========  ========  ========  ========
figure                least     greatest  mean      sigma
====================  ========  ========  ========  ========
tau (ns)              25.28     36.99     31.57     2.45
VS - MID (mV)         -4.56     5.14      -0.03     2.19
M101 drain error (mV) -15.89    20.12     1.84      8.71
VDS margin (mV)       255.1     301.4     283.7     10.9
====================  ========  ========  ========  ========

- **tau.** Sigma is 7.75 % of the mean. We scaled the plan's error budget to our sizes by hand. The
  unchopped terms come to about 3.1 % for the Gm pair's offset against the 48 mV swing (5.2 % at
  4.5 um2, scaled to the 11.5 um2 unit) and about 3.9 % for the M1 and M2 sources against each
  other, which enter at Ip/(2 I_R) on about 2 % of current mismatch. Both cancel under the chop. The
  terms that stay are M101's source against the others (1.4 to 2.1 % at 32 um2 a device), M101
  against M1' (about 1.2 %) and the Gm CMFB's offset. Their root sum of squares with the chopped
  terms is about 5.7 %, so the 30 samples read above this estimate, by more than the about 13 %
  that 30 samples leave on a sigma. The stretch row
  tau_held_spread holds sigma against the spread row's 1.67 % and misses. It stays on the pending
  list until the lock bench's samples carry the chopped figure.
- **Gm CMFB offset.** Sigma is 2.19 mV against the plan's 1 mV. At 0.35 to 0.99 % of tau a mV this
  is 0.8 to 2.2 % of tau, unchopped. The pair has the plan's area. The NMOS mirrors of 2/8 sit in
  strong inversion, and their mismatch referred to the pair's weak-inversion gm is the likely
  remainder. We have not yet run the samples with the mirrors resized to tell the two apart, and
  the pending list holds the case.

Faults
------

The specification's fault "M1' width doubled" is the entry m1_prime_width_doubled. Its patch puts M1'
at two devices of the triode unit in the sizes source through triode(prime_devices), with M1
untouched, and the fault must fail the project row tau_held. The specification's own row spec:tau
waits for the lock bench, and todo:fault:m1_prime_width_doubled stays on the pending list until then.

Run time
--------

In runs of the runners alone during this step, on the schematic and one core, the held bench took
about 16 s at tt (four secant steps from 0.75 and 0.8 V, a final operating point and two AC points)
and the loops bench 45 s (the servo and eight AC sweeps). The sign-off run on the extracted OTA
takes longer, and CI's time is in the closing note of this step.

Not covered yet
---------------

- The Gm cell has no layout. M1, M2 and M101 go into the triode array and the rest into the top
  layout (todo:layout:gm_cell).
- The N*I_R outputs end at hand sizing's summing-node level of 0.8 V, where the plan now asks 0.55
  to 0.6 V (review case D1). The integrator's step moves both.
- The PMOS sources are hand sizing's 20 units of 0.8/2 um a device. Sizing them for the spread
  budget (review case C5) is open.
- The held bench runs its samples at tt only, not at ss_hot among the crossings.
