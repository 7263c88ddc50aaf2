Design review findings
======================

We keep here the findings of the review of the architecture plan and of the second review of the
plan, each with the test or run that covers it. A finding marked open names the step of the plan's
order of work that will cover it, and `signoff/pending` holds the part that is not built.

First review
------------

========  ==========================================================  ==========================================================
finding   what it asks of the design                                  covered by
========  ==========================================================  ==========================================================
R1        N*I_R sunk on the M1 side and sourced on the M2 side, so     open: hand sizing (step 1) checks the factor 2*N*I_R*T;
          that the charge balance is 2*C1*I_R/gm = 2*N*I_R*T           the lock bench (step 4) at every corner
R2        matched source followers before C1, C1/gm_follower of        open: hand-sizing test of the settled fraction (step 1);
          2 ns or less                                                 lock bench (step 4)
R3        held-loop AC benches, preset start, timed lock bench         open: lock bench timing on the schematic (step 4) and
                                                                       on the extracted top (step 5)
R4        gain-boosted folded cascode with a short PMOS input pair     open: OTA bench at every corner (step 3)
R5        one common centroid for the triode devices, unit near        triode_array in sign-off (drc, lvs, pex) and the tests
          10 um2, chopping from the start                              placement-1.9 and netlist-1.1; chopping and the Monte
                                                                       Carlo are open (steps 4 and 6)
R6        cfsweep scales every MiM instance of the extracted netlist   open: the cfsweep bench and its test (step 5)
R7        triode unit of W/L 0.45 to 0.55 at L of 3 um or more         open: hand sizing (step 1); the array now holds the
                                                                       review's starting device, W 2.2 um and L 4.4 um
R8        settling measured against the fitted exponential             open: settle bench (step 5)
R9        make sweep flags every point that cannot lock                open: hand sizing computes the lockable range (step 1);
                                                                       make sweep (step 6)
R10       one amplifier drives VTUNE and holds M101's drain            open: buffer-offset case in the hand-sizing tests
                                                                       (step 1); lock bench at ss_cold (step 4)
R11       tau centred at tt, PMOS sources of W/L 4 or more at L 2 um   open: seven-corner table in doc/sizing.rst (step 1)
R12       the M1' fault widens M1' alone                               open: the fault entry on spec:tau (step 5)
R13       recovery gates park at VREF and have their own buffer        open: REC-edge case in the lock bench (step 4); the
                                                                       array gives the recovery gates their own port VREC
R14       lock flag, unlockable sweep points, clock-present detector   open: lock bench and stopped-clock case (step 4)
========  ==========================================================  ==========================================================

Second review
-------------

The second review read the plan and the specification without simulating. All three cases concern
parts that are not built yet, so none could be simulated here. We checked the arithmetic of each by
hand and each holds for the plan. The rule each sets is written into the part's row of the pending list.

========  ==========================================================  ==========================================================
case      what it asks of the design                                  status
========  ==========================================================  ==========================================================
S1        The plan's chopping swaps I_R and the sampling sense of C1   not built yet (todo:cell:sc_integrator). The offset
          together, so the wanted charge keeps its sign and an        charge is C1*Vos against the swing 2*I_R/gm = 53 mV at
          integrator amplifier offset adds C1*Vos every period. The   I_R = 0.5 uA, so 2.2 mV of offset is 4.1 % of tau. The
          integrator amplifier must be chopped or auto-zeroed, and    integrator is built with a chopped or auto-zeroed
          its residual offset gets a line in the error budget.        amplifier.
S2        CMRR and PSRR on a matched circuit pass whatever the chip    not built yet (todo:stretch:cmrr, todo:stretch:psrr). A
          does. Both benches also run on fixed-seed mismatch          2 % conductance mismatch of M1'p and M1'n gives
          samples, with project rows at the same 50 dB and 40 dB      CMRR = abs(1 + j*2*w*tau)/0.02 = 35 dB at 1 MHz.
          limits, and the datasheet quotes the worst sample.
S3        The lock flag can rise before the loop settles. lock_us is   not built yet (todo:bench:lock_flag).
          the last time VTUNE, averaged over a chop cycle, lies
          outside a band worth 1 % of tau around its held-loop
          value, and tau is measured after it.
========  ==========================================================  ==========================================================
