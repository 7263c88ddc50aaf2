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
     - Open. Hand sizing (step 1) checks the factor against a simulation, and the lock bench
       (step 4) runs at every corner.
   * - R2
     - Matched source followers drive C1, with C1/gm_follower of 2 ns or less.
     - Open. A hand-sizing test of the settled fraction (step 1) and the lock bench (step 4).
   * - R3
     - AC benches hold the loop by a DC solve, the lock starts from a preset, and the lock bench
       is timed before the CI budget is trusted.
     - Open. Lock bench timing on the schematic (step 4) and on the extracted top (step 5).
   * - R4
     - A gain-boosted folded cascode with a PMOS input pair of L 0.15 to 0.18 um.
     - Open. OTA bench at every corner (step 3).
   * - R5
     - One common centroid for all triode devices with a unit device near 10 um2, and chopping
       from the start.
     - The common centroid is built. triode_array passes drc, lvs and pex in the sign-off run of
       CI, and the tests placement-1.9 and netlist-1.1 check its centroids and units. Chopping and
       the Monte Carlo are open (steps 4 and 6).
   * - R6
     - cfsweep scales every MiM instance of the extracted netlist and checks C1 and Cf.
     - Open. The cfsweep bench and its own test (step 5).
   * - R7
     - The triode unit has W/L of 0.45 to 0.55 at L of 3 um or more.
     - Open. Hand sizing (step 1). The array holds the review's starting device, W 2.2 um and
       L 4.4 um, as two units.
   * - R8
     - Settling is measured against the fitted exponential decay.
     - Open. The settle bench (step 5).
   * - R9
     - make sweep flags every point that cannot lock, and hand sizing computes the range that can.
     - Open. Hand sizing (step 1) and make sweep (step 6).
   * - R10
     - One amplifier drives VTUNE and holds the drain of M101, so its offset lands on a VDS.
     - Open. The buffer-offset case in the hand-sizing tests (step 1) and the lock bench at
       ss_cold (step 4).
   * - R11
     - tau is centred at tt, and the Gm-cell PMOS sources have W/L of 4 or more at L 2 um.
     - Open. The seven-corner table of the sizing note (step 1).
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
