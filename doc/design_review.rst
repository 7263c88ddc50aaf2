Design review findings
======================

We keep here the findings of the review of the architecture plan and the cases of the second
review of the plan, each with the test or run that covers it. A finding marked open names the step
of the plan's order of work that will cover it, and ``signoff/pending`` holds the part that is not
built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - finding
     - what it asks of the design
     - covered by
   * - R1
     - N*I_R is sunk on the M1 side and sourced on the M2 side, so that the charge balance is
       2*C1*I_R/gm = 2*N*I_R*T.
     - Hand sizing checks the balance by hand and in an ngspice run of an ideal switched-capacitor
       model of both sides: tests sizing-6.1 to 6.7, where two sinks fail to balance. The reference
       mirror gives the NMOS sink and the PMOS source of N*I_R from one IREF, and its bench holds
       each within 0.5 % of N over its node's swing at every corner after extraction (project rows
       mirror_sink_nir and mirror_source_nir). The lock bench at every corner is open (step 4).
   * - R2
     - Matched source followers drive C1, with C1/gm_follower of 2 ns or less.
     - Hand sizing biases the followers for C1/gm of 2 ns or less at every corner (1.7 ns at
       most) and finds that their body must sit on their source, since a body on VSS gives a gain
       of 0.84 and a tau about 17 % longer. Tests sizing-7.1 to 7.6 (settled fraction at 2 ns and
       without followers) and sizing-9.7 (follower gain). The lock bench is open (step 4).
   * - R3
     - AC benches hold the loop by a DC solve, the lock starts from a preset, and the lock bench
       is timed before the CI budget is trusted.
     - Open. Lock bench timing on the schematic (step 4) and on the extracted top (step 5).
   * - R4
     - A gain-boosted folded cascode with a PMOS input pair of L 0.15 to 0.18 um.
     - Hand sizing finds the pair's VSG at ss, -40 C, 1.62 V to be 0.892 V at 88 uA for a pair of
       W 200 um and L 0.15 um, which leaves the tail 0.258 V. Test sizing-9.8 compares it with
       ngspice. The OTA is a folded cascode with boosted NMOS cascodes and this pair, now at
       124 uA. Its bench on the extracted netlist meets 60 dB, 200 MHz and 45 degrees at every
       corner of the configuration and on 30 samples at its slowest crossing (the note OTA,
       sections Bench, Corner crossings and Mismatch).
   * - R5
     - One common centroid for all triode devices with a unit device near 10 um2, and chopping
       from the start.
     - The common centroid is built. triode_array passes drc, lvs and pex in the sign-off run of
       CI, and the tests placement-1.9 and netlist-1.1 check its centroids and units. Chopping and
       the Monte Carlo are open (steps 4 and 6).
   * - R6
     - cfsweep scales every MiM instance of the extracted netlist and checks C1 and Cf.
     - The capacitor array draws and netlists one MiM instance a unit, with no multiplier (test
       mim_array-3.1 and mim_array-4.1), and lvs matches its 48 instances in the sign-off run of
       CI. The cfsweep bench and its own test are open (step 5).
   * - R7
     - The triode unit has W/L of 0.45 to 0.55 at L of 3 um or more.
     - Hand sizing picks W 2.4 um and L 4.8 um (W/L 0.50, 11.52 um2) and reruns the three-point
       sweep at every corner in ``make``, 0.947 % at tt. Tests sizing-3.1 to 3.7 hold the window.
       The triode array is rebuilt from this unit. spec:tau_cf_change is open (step 5).
   * - R8
     - Settling is measured against the fitted exponential decay.
     - Open. The settle bench (step 5).
   * - R9
     - make sweep flags every point that cannot lock, and hand sizing computes the range that can.
     - Hand sizing finds that C1 from 0.339 to 1.649 pF can lock at I_R = 1 uA and from 0.892 to
       1.119 pF at 5 uA, at tt (the note Hand sizing, section Lockable range of C1). Tests
       sizing-8.1 to 8.5. make sweep is open (step 6).
   * - R10
     - One amplifier drives VTUNE and holds the drain of M101, so its offset lands on a VDS.
     - Hand sizing finds 0.35 to 0.99 % of tau per mV on the VGS of M1', and 0.0017 to 0.0043 %
       per mV of amplifier offset with M101's drain held. Tests sizing-9.5 and 9.6 compare both
       with ngspice. The lock bench at ss_cold is open (step 4).
   * - R11
     - tau is centred at tt, and the Gm-cell PMOS sources have W/L of 4 or more at L 2 um.
     - The seven-corner table of the note Hand sizing (section Seven corners and centring) puts
       the systematic tau at 29.89 to 33.45 ns with M101's source at 20 of 20 units, and the
       PMOS sources have W/L 8 at L 2 um. Test sizing-4.12 holds tau inside the limits at every
       corner, and sizing-10.1 and 10.2 compare tau with one ngspice run of the loop's operating
       point. spec:tau and spec:tau_cf_change are open (step 5).
   * - R12
     - The M1' fault widens M1' alone in the sizes source.
     - Open. The fault entry on spec:tau (step 5).
   * - R13
     - The recovery gates park at VREF and have their own buffer.
     - Open. The REC-edge case of the lock bench (step 4). The array gives the recovery gates
       their own port, VREC.
   * - R14
     - A lock flag, unlockable sweep points reported as such, and a clock-present detector.
     - Open. The lock bench and its stopped-clock case (step 4).

Second review
-------------

The second review read the plan and the specification without simulating. All three cases
concern parts that are not built yet, so none could be simulated here. We checked the arithmetic
of each by hand, and each holds for the plan. The rule each sets stands in the part's row of the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - case
     - what it asks of the design
     - status
   * - S1
     - The plan chops by swapping I_R and the sampling sense of C1 together, so the wanted charge
       keeps its sign and an integrator amplifier offset adds C1*Vos every period. The integrator
       amplifier must be chopped or auto-zeroed, and its residual offset gets a line in the error
       budget.
     - Not built yet (todo:cell:sc_integrator). The offset charge C1*Vos stands against the swing
       2*I_R/gm = 53 mV at I_R = 0.5 uA, so an offset sigma of 2.2 mV gives a sigma of 4.1 % in
       tau, where the spread row allows 1.67 % in all.
   * - S2
     - CMRR and PSRR of a perfectly matched circuit pass whatever the chip does. Both benches also
       run on fixed-seed mismatch samples at the same 50 dB and 40 dB limits, and the datasheet
       quotes the worst sample.
     - Not built yet. With the output common mode held, a 2 % conductance mismatch of M1'p and
       M1'n leaves a common-mode gain of 0.02*(Cin/Cf)*s*tau/(1 + s*tau)^2, so
       CMRR = abs(1 + j*w*tau)/0.02, or 34.2 dB at 1 MHz (w*tau = 0.2). The case's form with
       2*w*tau gives 34.6 dB, and either misses 50 dB by about 15 dB. The project rows cmrr_mismatch and
       psrr_mismatch stand in signoff/accoupler.toml and wait for their benches
       (todo:stretch:cmrr_mismatch, todo:stretch:psrr_mismatch).
   * - S3
     - The lock flag can rise before the loop settles. lock_us is the last time VTUNE, averaged
       over a chop cycle, lies outside a band worth 1 % of tau around its held-loop value, and tau
       is measured after that time.
     - Not built yet (todo:bench:lock_flag).

Review of the Gm cell's common-mode change
------------------------------------------

One reviewer read the plan after the Gm cell's CMFB was moved to follow the coupler's output
common mode, and reported five cases. The plan carries the fix of each. The OTA covers C1 and C3.
The others wait for the Gm cell, the recovery path and the lock bench, and each stands on the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - case
     - what it asks of the design
     - covered by
   * - C1
     - No sensing gate on the outputs. One averager of two poly resistors of 2 MOhm or more from
       OUTP and OUTN, whose midpoint the Gm cell's CMFB pair shares, and whose load counts in the
       OTA's gain bench.
     - The OTA's schematic carries the averager, two xhigh poly resistors of 2.77 to 4.71 MOhm
       over the corners (hand sizing's row, 2 MOhm at least), and no gate on its outputs. The ota
       bench loads the midpoint with hand sizing's estimate of the Gm CMFB pair, 0.39 pF, and
       meets its rows at every corner on the OTA extracted with R and C, 63.8 dB at
       ff_hot_1v62_low and 231.0 MHz at ff_hot_1v62_high (the note OTA, section Bench).
   * - C2
     - The midpoint carries no differential signal, so large outputs do not steer the sensing
       pair.
     - Open. The large-step case of the lock bench, with VS held within 1 mV of the midpoint
       (todo:review:C2).
   * - C3
     - The OTA's CMFB holds its output within 15 mV of VREF, and hand sizing checks the PMOS
       source VSD and the OTA output low at VREF - 15 mV and + 15 mV.
     - Hand sizing takes every row that moves with the common mode at both ends of the window
       (tests sizing-4.14 and 4.15). The PMOS source keeps 0.201 V at ss_hot with VS at
       VREF + 15 mV, and the output low is 0.355 V with VS at VREF - 15 mV. The ota bench prints
       the output common mode less VREF at every corner, held within 15 mV by the project row
       ota_output_common_mode, and on 30 samples at tt and at ff_hot_1v62_high by the row
       ota_output_common_mode_samples.
   * - C4
     - The recovery buffer only precharges the recovery gates, and a switch then ties them to
       VTUNE.
     - Open. The recovery path and recovery_ratio of the lock bench at seven corners and on 30
       samples (todo:review:C4).
   * - C5
     - M101's PMOS source is not chopped, so hand sizing sizes the three sources for the spread
       budget or rotates M101's source with the chop.
     - Hand sizing sizes the three sources by Pelgrom's rule from the kit's mismatch coefficient,
       0.874 % sigma of tau at worst, at ff_cold (the note Hand sizing, section PMOS sources; tests
       sizing-14.1 to 14.18). Open. The 30-sample Monte Carlo of the lock bench
       (todo:review:C5).


Review of the tuning loop against the built OTA
-----------------------------------------------

One reviewer read the specification, the plan and the notes of the built OTA and reference mirror
before the Gm cell, the integrator and the lock bench were built, and reported five cases. The plan
carries the fix of each. The held and loops benches cover D3, D4 and the held-loop part of D5. D1,
D2 and the lock-time part of D5 wait for the integrator, the recovery path and the lock bench, and
each stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - case
     - what it asks of the design
     - covered by
   * - D1
     - The integrator's summing nodes sit at 0.55 to 0.6 V with NMOS switches alone, its amplifier
       has a PMOS input pair and no switch on its outputs, and the N*I_R sink's compliance moves with
       the summing nodes.
     - Open. The integrator and its charge-transfer bench at seven corners, and a row on each
       switch's on-resistance at ss_cold (todo:review:D1). The held bench still terminates the
       N*I_R outputs at hand sizing's summing-node level of 0.8 V.
   * - D2
     - The recovery buffer is auto-zeroed against VTUNE, a PMOS switch ties the recovery gates, and
       the lock bench prints VTUNE's excursion after REC's edge.
     - Open. The recovery path and the lock bench (todo:review:D2).
   * - D3
     - Both loops of the Gm cell are compensated, and a probe bench breaks each at seven corners
       with REC low and high.
     - Each loop has a Miller capacitor through an xhigh poly resistor, from its amplifier's output
       to the other high-impedance node, of twelve MiM units in the VTUNE loop and 24 in the Gm CMFB
       loop. The bench loops breaks each loop at its
       amplifier's input in a copy of the Gm cell's netlist and holds both at 45 degrees or more
       with REC low and high (project rows vtune_loop_pm, vtune_loop_pm_rec, gm_cmfb_loop_pm and
       gm_cmfb_loop_pm_rec; the note Tuning loop, section Loops).
   * - D4
     - The OTA's output common mode spreads with mismatch, and VS follows it. Hand sizing checks the
       headroom over that spread, unless the OTA's spread is cut to fit 15 mV.
     - The OTA's spread was cut to fit 15 mV (the note OTA, section Mismatch), so hand sizing keeps
       its window of VREF plus and minus 15 mV, with tests at each end and just past it (sizing-4.8,
       4.14 and 4.15). The project row ota_output_common_mode_spread holds the 3-sigma of the
       output common mode on 30 samples at tt inside 15 mV, beside the row on every sample.
   * - D5
     - One operating point per corner or sample for the held-loop AC benches, and the lock bench
       timed on the schematic and on the extracted top.
     - Partly. The held and loops benches each solve one operating point, after the servo's DC
       sweeps, for all their AC runs, and the note Tuning loop gives their time per corner. The lock bench's time is open
       (todo:review:D5).

Findings of our own benches
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - finding
     - what it asks of the design
     - covered by
   * - B1
     - The OTA's bias branch leaves its state at zero current after a supply ramp.
     - The start-up MUP, MUS and MUK (the note OTA, section Devices and sizes). The bench startup
       holds it after each ramp at every corner.
