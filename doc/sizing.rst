Hand sizing
===========

Hand sizing sets the operating point of the coupler and its tuning loop at 1.8 V, chooses the triode
unit, and writes ``sizing/sizes.tcl``, the one sizes source that the layouts and netlists read. It
works from device tables that ngspice measures on the kit's models at every corner of the
configuration, not from square law.

How it runs
-----------

- ``sizing/plan.tcl`` holds the targets, the choices made by hand, the limits of the headroom plan
  and the candidate triode units and PMOS source widths.
- ``sizing/characterise.tcl`` runs one ngspice deck for one corner in its own folder under
  ``build/sizing``, with one thread. The deck sweeps each candidate unit as a diode and as a triode
  device at VDS = +1 mV and -1 mV, the source follower with its body on VSS and on its source, one
  finger of the OTA input pair, one unit of each candidate width of the Gm-cell PMOS source over VSG
  and VSD, and square MiM capacitors of 5 um and 10 um. ``make`` runs two corners at a time.
- ``sizing/size.tcl`` reads the tables and the kit's mismatch coefficients, solves the loop at every
  corner, picks the PMOS source unit, the triode unit and the centring, checks the headroom plan and
  writes ``build/sizing/sizes.tcl``, a report and the hand figures of every corner for the tests.
- Both read their corners from the configuration ``signoff/accoupler.toml`` and the files it
  includes. The specification's seven corners choose the sizes. At the corners that the project adds
  (the note OTA, section Corner crossings) hand sizing gives the operating point that the benches
  take there, VTUNE among it, and its report lists any row of the headroom plan that misses there
  without holding it. At the four added corners every row holds.
- ``make`` fails when the committed ``sizing/sizes.tcl`` differs from what hand sizing writes.
  ``make sizes`` takes the new one.

With the source candidates one corner took 12 to 25 s on one worker and the solve 29 s, since the
solve now picks a triode unit for every source candidate. All figures in this note come from
``make`` and ``make test`` on the commit that last changed it, read from
``build/sizing/report.txt``, ``build/sizing/points.tcl`` and the test decks' logs under
``build/decks``.

The loop model
--------------

The loop forces C1 times the sampled swing to carry the charge that N*I_R brings in one period. M1
carries Ip + I_R and M2 carries Ip - I_R, so the loop sets the chord conductance of the diodes,
plus the g_ds of their PMOS sources, to ::

    g = sampled * C1 / (N * T)

where ``sampled`` is the follower gain times the settled fraction of C1. At tt this is 18.75 uA/V
before the follower's loss. M101 carries its source's copy of Ip at the M1/M2 common-mode drain
voltage, and M1' sits at M101's VGS with VDS = 0. So ::

    tau = (Cf - C_x) / g_ds0(M1')

with C1 = Cf scaled by the corner's MiM capacitance. C_x is the transcapacitance from the drain to
the source of M1', so that M1' passes g_ds0 - j*w*C_x from the output to the summing node, and it
takes C_x from Cf. A distributed channel gives C_x = C_channel/6 to first order, which is 13.3 fF
at tt even with the overlaps counted in C_channel. The kit's model is quasi-static and splits the
channel charge in its own way, and it gives 18.9 fF. We take the model's value, because every bench
simulates with it. The 5.7 fF between the two is 0.95 % of tau at 0.6 pF.

The hand model leaves out the OTA's finite gain and bandwidth, the sampling switches, the wiring
and switch capacitance on C1 and Cf, the output conductance of the IREF mirror, and mismatch. The
review put the OTA bandwidth at 1.6 % short on tau.

Operating point at tt
---------------------

=============================  ==============  ==================================================
quantity                       value           how it is set
=============================  ==============  ==================================================
C1 = Cf = Cin                  0.6 pF          plan
N, f_clock                     0.2, 6.25 MHz   specification
g target C1/(N*T)              18.75 uA/V      18.50 uA/V after the follower gain of 0.987
VREF                           0.47 V          by hand, see below
I_R, N*I_R                     0.45 uA, 90 nA  largest 50 nA step with the M1 drain swing in 30 mV
Ip                             1.733 uA        loop solve
Gm-cell tail current           3.47 uA         2*Ip
VGS(M1) at Ip + I_R            0.844 V         loop solve
VTUNE                          1.292 V         VREF + VGS(M101)
overdrive of M1' (VGS - VT)    0.170 V         loop solve
follower bias                  34 uA each      C1/gm of 2 ns at 0.7 pF on the high MiM corner
OTA pair bias                  124 uA each     gm for 350 MHz into its load at every corner
=============================  ==============  ==================================================

The OTA pair's load is 0.25 pF of cload, Cf in series with Cin, and 0.1 pF of its own, which is
0.65 pF at tt and 0.61 to 0.69 pF over the MiM corners. ff, 125 C needs the most current. Hand
sizing takes gm for 1.75 times the specification's 200 MHz, a margin for the OTA's own wiring, the
top cell's wiring and mismatch.

- With 1.25 times, 88 uA, the OTA's bench on the schematic gave 231 MHz at ff_hot (a run of
  characterise/ota.tcl on the OTA's schematic with ota(ibias) at 8.8 uA in a copy of the sizes
  source).
- With 1.5 times, 106 uA, the schematic gave 266 MHz at ff_hot, but the extracted layout gave 188 to
  195 MHz there in our runs while we drew it. The capacitance of the wiring on the folding nodes and
  the cascode gates takes about a quarter (the note OTA, section Layout).
- With 1.8 times, 128 uA, the extracted OTA gave 218 MHz at its slowest corner in a sign-off run,
  but the booster tails kept only 24 mV over VDSAT at ss_cold, under the project row's 50 mV.
- 1.61 times gave 114 uA, the most current at which the booster tails of one unit kept 50 mV. With
  that margin the extracted OTA missed 200 MHz at corner crossings and on mismatch samples.
- 1.75 times gives 124 uA. The booster tails are now two units and no longer the closest to their
  VDSAT, and the extracted OTA keeps every mismatch sample at its slowest crossing over 200 MHz
  (the note OTA, sections Corner crossings and Mismatch).

We lowered VREF from the plan's 0.50 V to 0.47 V. We ran the same programs once with a copy of the
plan that held VREF at 0.50 V. Every candidate unit with a sweep change of 1 % or less then left its
PMOS sources 0.185 to 0.189 V at ss, 125 C, under the 0.20 V limit. That run is not part of
``make``. At 0.47 V the OTA output keeps 0.37 V at the bottom of a 0.1 V swing, against its limit
of 0.35 V.

I_R follows from the swing limit. The swing I_R/g is largest where the MiM capacitance is low, and
0.5 uA would give 31 mV at ff. The study below halves and doubles I_R on the chosen unit. Half the
current gives nearly the same change at tt and a flatter worst corner, but half the swing for the
offsets to act on. Twice the current breaks the 2 % row.

=========  ======================  ============  ==================  ========================
I_R        differential swing      chord factor  sweep change at tt  worst sweep change
=========  ======================  ============  ==================  ========================
0.225 uA   24.3 mV                 0.9971        0.955 %             3.899 % at ss_hot
0.45 uA    48.6 mV                 0.9886        0.956 %             6.326 % at ff_cold
0.9 uA     97.3 mV                 0.9570        5.013 %             15.320 % at ff_cold
=========  ======================  ============  ==================  ========================

Device choices
--------------

- The Gm-cell PMOS sources are 20 units of W 3.2 um and L 2 um, W/L 32, which their mismatch sets
  (section PMOS sources). The low current density lowers VDSAT at ss, 125 C, where the source keeps
  0.216 V of VSD with VS at VREF, 0.129 V over its VDSAT.
- The source followers are nfet_01v8 of W 10 um (two fingers of 5 um) and L 0.5 um in an isolated
  p-well with the body on the source. With the body on VSS the follower gain is 0.834 to 0.848, and
  tau would read about 17 % longer than with the body on the source, where the gain is 0.986 to
  0.987.
- The OTA input pair is 40 units of W 5 um and L 0.15 um a device, with its n-well on the tail.
  The cc_pair test cell keeps two such units a device.

Triode unit
-----------

Each candidate is two fingers, so that every device can share the array's centre. The window of
the review is W/L from 0.45 to 0.55, L of 3 um or more, and an area from 8 to 12 um2. We choose,
among the units that meet the headroom plan and the specification's tau limits at every corner and
keep their sweep change at tt within 1 % (half of the 2 % row), the one with the greatest gate area,
since mismatch falls with area. The other half of the row stays for the terms that the hand model
leaves out.

==========  =========  ==========  ===============  ==================  ====================
unit W/L    area       M101 units  worst tau error  sweep change at tt  PMOS source VSD
==========  =========  ==========  ===============  ==================  ====================
2.0/4.0     8.00 um2   20          7.12 %           0.758 %             0.197 V at ss_hot
2.2/4.0     8.80 um2   20          6.72 %           1.478 %             meets 0.20 V
2.0/4.4     8.80 um2   20          5.73 %           1.254 %             0.161 V at ss_hot
2.2/4.4     9.68 um2   20          5.82 %           0.850 %             0.199 V at ss_hot
2.4/4.4     10.56 um2  20          6.47 %           1.505 %             meets 0.20 V
2.2/4.8     10.56 um2  20          5.78 %           1.096 %             0.167 V at ss_hot
2.4/4.8     11.52 um2  20          6.57 %           0.956 %             meets 0.20 V
2.3/4.6     10.58 um2  20          6.07 %           0.901 %             meets 0.20 V
==========  =========  ==========  ===============  ==================  ====================

The worst tau error is the largest distance of the seven corners from 32 ns, with the candidate's
own M101 source count, with the chosen PMOS source unit. The PMOS source VSD is the worse end, with
VS at VREF + 15 mV. Every candidate keeps tau inside the limits. Two units meet all three
conditions, and 2.4/4.8 has the greater area. Its change of 0.956 % is close to the 1 % share. With
the narrower source units the same unit is chosen.

A candidate of 2.6/4.8 is outside the area window. The chosen unit is W 2.4 um and L 4.8 um, two
fingers of 1.2 um, W/L 0.50 and 11.52 um2. The triode array is rebuilt from it, and its layout note
gives the new size.

PMOS sources
------------

M1, M2 and M101 draw their currents from three PMOS sources in one array, on one gate voltage. The
I_R swap cancels the mismatch of M1's and M2's sources against each other. M101's source is not
swapped, so its error against the mean of the other two moves M101's VGS, and with it VTUNE and tau
(review case C5). Hand sizing therefore sizes the three sources for the spread row.

We read the mismatch from the kit's models that sign-off includes, on every run of hand sizing.

- The kit's transistor models shift the threshold of each pfet_01v8 by a coefficient times
  mismatch_factor, MC_MM_SWITCH and a unit Gaussian, over the square root of l*w*mult in um. The
  kit's global model parameters give that coefficient as 5.856 mV um for one device, which is
  8.28 mV um for the difference of a pair.
- The same subcircuit carries an oxide term, which would move the current factor, but only as a
  comment. The models thus vary the threshold alone, and the current-factor coefficient is zero.
- Hand sizing fails on a missing model file or subcircuit, on a missing or garbled coefficient, and
  on a mismatch term of any other form (tests sizing-14.10 to 14.16).

By Pelgrom's rule one unit of W by L has a relative current sigma of
sqrt((gm/I * A_VT)^2 + A_beta^2) / sqrt(W*L), with A_VT the threshold coefficient and A_beta the
current factor's. A device of n units has 1/sqrt(n) of that. M101's source of m units against the
mean of two sources of n units has sqrt(1/m + 1/(2*n)) of the unit's figure. The relative current
error moves M101's VGS by its value times I/gm of M101, and that moves tau by the sensitivity to an
offset on VGS (section Terms of the error budget). The corner runs save the gm of each source
unit, so gm/I comes from the device tables.

Test sizing-14.18 checks the coefficient and the rule against ngspice. It draws 200 pairs of the
chosen unit at the tt operating point, under the tests' model header for tt, which includes the
kit's files as sign-off's does, with the mismatch switch on and seed 1. The run takes about 5 s.

==========================  =============  ===========
figure at tt                Pelgrom        Monte Carlo
==========================  =============  ===========
sigma of a pair's dVT       3.274 mV       3.267 mV
sigma of a pair's dI/I      5.67 %         5.69 %
gm/I of the unit            17.33 /V       17.33 /V
==========================  =============  ===========

The Pelgrom column takes gm/I from the Monte Carlo run. Hand sizing's tables give the same 17.33 /V.

The spread row holds a sigma of 1.67 %, and sign-off draws its 30 samples at tt. There M101 against
M1' takes about 1.2 % and 1 mV of the Gm CMFB's offset 0.64 %, which leaves the sources 0.97 % by
root-sum-square. We give them 0.9 % and hold it at every corner of the specification. Hand sizing
keeps L at 2 um and twenty units a device, since the Gm cell's schematic draws twenty, and takes the
narrowest candidate width that keeps the share. Each candidate gets its own triode choice and
centring, and every one chose the 2.4/4.8 unit with M101's source at 20 units.

==========  ==========  =============  ====================  ==========
unit W      device W/L  area a device  worst sigma of tau    corner
==========  ==========  =============  ====================  ==========
0.8 um      8           32 um2         1.652 %               ff_cold
1.6 um      16          64 um2         1.229 %               ff_cold
2.4 um      24          96 um2         1.008 %               ff_cold
3.2 um      32          128 um2        0.874 %               ff_cold
4.0 um      40          160 um2        0.786 %               ff_cold
==========  ==========  =============  ====================  ==========

Widening helps less than the area suggests. At a fixed current a wider unit sits closer to weak
inversion, where gm/I is higher, so four times the area lowers the sigma by 1.9 rather than 2. We
chose the 3.2 um unit, W 64 um and L 2 um a device, W/L 32 and 128 um2. The table gives the sigma
of tau from the sources at each corner, from hand sizing on this commit.

================  ========  ==========  ================  ==========  ===========  ============
corner            gm/I of   sigma of    M101 against the  sigma of    tau per mV   sigma of tau
                  source    one unit    mean of M1, M2    VGS(M101)   on VGS
================  ========  ==========  ================  ==========  ===========  ============
tt                17.33 /V  4.01 %      1.10 %            1.02 mV     0.640 %      0.655 %
tt_cold           21.93 /V  5.08 %      1.39 %            1.02 mV     0.837 %      0.852 %
tt_hot            14.09 /V  3.26 %      0.89 %            1.12 mV     0.461 %      0.517 %
ss_cold           21.68 /V  5.02 %      1.37 %            1.18 mV     0.694 %      0.820 %
ss_hot            14.07 /V  3.26 %      0.89 %            1.44 mV     0.348 %      0.501 %
ff_cold           21.83 /V  5.05 %      1.38 %            0.89 mV     0.987 %      0.874 %
ff_hot            13.73 /V  3.18 %      0.87 %            0.89 mV     0.584 %      0.521 %
ff_hot_1v62_high  13.48 /V  3.12 %      0.86 %            1.10 mV     0.447 %      0.492 %
ff_hot_1v62_low   13.73 /V  3.18 %      0.87 %            0.89 mV     0.586 %      0.521 %
tt_hot_1v62_high  13.83 /V  3.20 %      0.88 %            1.25 mV     0.398 %      0.499 %
tt_hot_1v98_high  13.84 /V  3.20 %      0.88 %            1.26 mV     0.395 %      0.498 %
================  ========  ==========  ================  ==========  ===========  ============

The last four rows are the corners that the project adds, listed and not held. The cold corners
are the worst, since gm/I of the sources is highest there, and at ff_cold and tt_cold so is tau's
sensitivity to VGS.

The wider unit changes the operating point a little.

- Its VDSAT falls, so at ss_hot with VS at VREF + 15 mV the source keeps 0.114 V over VDSAT
  against 0.056 V with the 0.8 um unit. Its VSD there falls from 0.204 V to 0.201 V, against the
  0.20 V limit.
- Its g_ds at ss_hot falls from 506 nS to 315 nS, which raises Ip there by 2 % and moves tau from
  32.36 ns to 31.97 ns.
- The three sources put 384 um2 of gate on the node that the Gm cell's CMFB drives, against
  96 um2 with the 0.8 um unit.

Unit MiM capacitor
------------------

C1, Cf and Cin are each four units of one square MiM capacitor, so that every capacitor can share
the array's centre with balanced second moments (the note Matched-layout primitives, section
Capacitor array). Hand sizing fits an area and a perimeter coefficient, C = a*s^2 + 4*p*s, to the
capacitance of the 5 um and 10 um squares at tt, and solves for the side that gives a quarter of
0.6 pF, on a 0.01 um grid. Cin takes the whole number of units nearest its value.

=============================  ====================  ==========================================
quantity                       value                 source
=============================  ====================  ==========================================
5 um and 10 um squares         53.28 fF, 206.58 fF   ngspice at tt
a, p                           2.0004 fF/um2,        fit through both squares
                               0.1637 fF/um
unit side                      8.5 um                solve for 150 fF
unit                           150.09 fF             a*s^2 + 4*p*s
C1 = Cf = Cin                  600.4 fF              4 units each
=============================  ====================  ==========================================

The fit folds the kit's 0.025 um shrink of the drawn side into p, which is why p sits below the
kit's 0.19 fF/um. The test sizing-11.6 checks a and p against the kit's typical coefficients.

Seven corners and centring
--------------------------

The M101 source takes the unit count, out of 18 to 23 against 20 for M1 and M2, that brings the
worst corner closest to 32 ns. For the chosen unit that is 20, a ratio of 1, so no centring offset
is needed. One unit more would move tau by about 3 %, which would bring ff_cold closer to its limit
than ff_hot is now.

==========  =====  ==========  =====  =======  =======  =======  ========  ===========
corner      MiM    g (uA/V)    Ip     VTUNE    g0/gd    chord    tau       sweep change
==========  =====  ==========  =====  =======  =======  =======  ========  ===========
tt          1.000  18.50       1.733  1.292    0.980    0.989    31.76 ns  0.956 %
tt_cold     1.000  18.51       1.375  1.302    1.014    0.980    30.44 ns  3.148 %
tt_hot      1.000  18.50       2.317  1.291    0.947    0.994    33.06 ns  2.942 %
ss_cold     1.132  20.95       1.802  1.354    1.032    0.990    30.44 ns  0.894 %
ss_hot      1.132  20.93       3.318  1.383    1.000    0.998    31.97 ns  3.471 %
ff_cold     0.870  16.09       1.064  1.254    1.006    0.962    29.90 ns  6.326 %
ff_hot      0.870  16.09       1.660  1.217    0.921    0.986    33.47 ns  1.853 %
==========  =====  ==========  =====  =======  =======  =======  ========  ===========

``g0/gd`` is g_ds0 of M1' over the small-signal conductance of the diode at Ip, and ``chord`` the
chord conductance over that same diode conductance. Ip is in uA and VTUNE in V.

The systematic tau spans 29.90 to 33.47 ns, inside the limits of 28.8 and 35.2 ns with 1.10 ns
below and 1.73 ns above for the terms left out. The OTA's bandwidth shortens tau, which eats into
the lower margin. The sweep of C1 = Cf from 0.5 to 0.7 pF changes tau by 0.956 % at tt, where the
specification holds the row. At ff_cold the chord error at the low Ip of that corner grows to
3.8 % and the change reaches 6.3 %, and at tt_cold, tt_hot and ss_hot it is 2.9 to 3.5 %. No row holds
these corners, but they show how narrow the flat point is.

Terms of the error budget
-------------------------

==========  =============  =============  ======  ======  ======  =========  ===============  ===============
corner      follower gain  gain, body on  C1/gm   C_x     Cgg/6   g_ds of    tau per mV on    tau per mV on
            (body source)  VSS            (ns)    (fF)    (fF)    sources    VGS of M1'       amplifier offset
==========  =============  =============  ======  ======  ======  =========  ===============  ===============
tt          0.987          0.842          1.20    18.9    13.3    47.3 nS    0.640 %          0.0027 %
tt_cold     0.987          0.844          1.04    18.6    13.5    40.0 nS    0.837 %          0.0036 %
tt_hot      0.986          0.839          1.43    19.3    13.1    62.7 nS    0.461 %          0.0021 %
ss_cold     0.987          0.839          1.21    17.8    12.8    106 nS     0.694 %          0.0030 %
ss_hot      0.986          0.834          1.68    18.5    12.6    315 nS     0.348 %          0.0017 %
ff_cold     0.987          0.848          0.88    19.6    14.3    23.9 nS    0.987 %          0.0043 %
ff_hot      0.986          0.843          1.21    20.3    13.7    31.1 nS    0.584 %          0.0025 %
==========  =============  =============  ======  ======  ======  =========  ===============  ===============

- Settling of C1 (review finding R2). The sampling window is the half period less two 2 ns
  non-overlap gaps and a 1 ns bottom-plate advance, 75 ns. With C1/gm of the follower at 1.7 ns or
  less, C1 settles to within 4e-20 of its final charge. Without followers C1 would settle through
  1/g, which is the 32 ns that the loop forces and grows as the loop lowers g to make up for the
  loss. The fixed point is 87.0 % of the swing and a tau of 36.8 ns. The review's simulation, which
  carried the other terms too, gave 89 % and 39.0 ns. The follower's gain, not its settling, is
  what remains, and it costs 1.3 to 1.4 %.
- The VTUNE amplifier's offset (R10). On the VGS of M1', 1 mV moves tau by 0.35 to 0.99 %. With
  the amplifier holding M101's drain, its offset lands on M101's VDS and reaches VGS through
  g_ds/g_m of M101, which is 0.43 % at tt. Then 1 mV moves tau by 0.0017 to 0.0043 %.
- The g_ds of the PMOS sources adds to what the loop tunes. It is 0.3 % of g at tt and 1.5 % at
  ss, 125 C.

Headroom
--------

The rows of the plan's operating-point table, at 1.80 V (tt corners), 1.62 V (ss corners) and
1.98 V (ff corners). The OTA's CMFB holds the output common mode, and so VS, within 15 mV of
VREF (review case C3), so every row that moves with it is taken at VREF - 15 mV and at
VREF + 15 mV, and the table gives the worse end. Every row that carries a limit meets it.

=======================================  ===========  ============  ==========  ================
row                                      limit        worst value   corner      VS
=======================================  ===========  ============  ==========  ================
PMOS source VSD                          0.20 V min   0.201 V       ss_hot      VREF + 15 mV
same, over its VDSAT                     0 V min      0.114 V       ss_hot      VREF + 15 mV
M1 drain swing I_R/g                     30 mV max    28.0 mV       ff_hot
OTA tail VSD                             0.17 V min   0.228 V       ss_cold     VREF + 15 mV
OTA output low                           0.35 V min   0.355 V       all         VREF - 15 mV
OTA sink VDS over VDSAT                  50 mV min    75.3 mV       tt_cold
OTA cascode VDS over VDSAT, output low   0 V min      19.4 mV       ss_hot      VREF - 15 mV
averager resistance                      2 MOhm min   2.77 MOhm     ff_hot
=======================================  ===========  ============  ==========  ================

At 1.80 V and VREF the PMOS sources keep 0.476 V or more and the OTA tail 0.506 V or more.

The plan expected VGS(M1) of 0.70 to 0.85 V and VTUNE of 1.20 to 1.35 V. Hand sizing puts VGS(M1)
at 0.772 to 0.934 V and VTUNE at 1.217 to 1.383 V, both above the plan at the ss corners, where the
high MiM corner raises the gm that the loop needs by 13 %. So the VTUNE amplifier must drive its
output to 1.383 V with a 1.62 V supply, 0.24 V under the rail.

The OTA pair's VSG at ss, -40 C, 1.62 V is 0.907 V at 124 uA (review finding R4), and its tail
keeps 0.243 V with the common mode at VREF. The OTA's rows come from a sweep of its bias stack in
each corner's run. The folding node sits at the reference that a low-voltage stack of a sink unit
and a cascode unit sets, 0.137 to 0.210 V, and the table gives the VDSAT of a sink unit there and of
a cascode unit at its share of the folding current. The OTA keeps its sinks 50 mV over VDSAT at the
operating point, as its bench holds every transistor, and its cascodes in saturation at the bottom
of the output swing (the note OTA).

The same sweep gives the voltages of the OTA's nets that set its point, which every bench that holds
the OTA takes as nodesets (the note OTA, section Run time). The stack gives V1, VFR and the sinks'
gate IBIAS. A source unit under a cascode unit at the unit current gives VBP, a source unit's diode
at four units of current gives VBPC, and a cascode unit's diode with its source on VFR gives the
cascodes' gates. The report's table OTA NODES lists them at every corner. At tt they are 0.885,
0.167, 0.657, 0.607, 0.399 and 0.905 V. A second sweep takes the reference mirror's units as diodes
for its gates, which the mirror and held benches take as nodesets too.

The OTA's start-up (the note OTA, section Devices and sizes) costs the current of its pull-up MUP
once the branch runs. Each corner's run takes MUP with its gate and source as drawn and its drain
at 0.02 V, where START sits, and hand sizing fails any corner of the configuration where MUP draws
more than a tenth of the unit current (limit(ota_startup_share) in the plan). The OTA table of the
report lists it at the seven corners of the specification, from 0.264 uA at ss_cold to 1.086 uA at
ff_cold, 8.76 % of the unit current. These runs take the kit's corner models, which read 16 % under sign-off's at ss_cold and
13 % over at ff_cold (tests sizing-15.1 to 15.13).

Reference mirror
----------------

The reference mirror copies IREF into I_R for the M1 and M2 drains and into N*I_R for the summing
nodes (the note Matched-layout primitives, section Reference mirror). Hand sizing takes its unit
sizes and counts from the plan and passes them to the sizes source. It checks that N*I_R over I_R,
the ratio of the unit counts, is N, and that every count is even, so that every device shares its
group's centre.

- The mirror unit is W 2 um and L 20 um. The models that sign-off simulates with stop at
  L = 20 um, so a longer device would need units in series.
- The cascode unit has the same W/L at W 0.5 um and L 5 um, so that the input and output
  cascodes run at the mirror's current density.
- I_R devices are ten units and N*I_R devices two.
- Two diodes of two bias units (W 0.5 um, L 20 um) set the cascode gates. Four mirror units feed
  the PMOS diode and four PMOS bias units copy its current into the NMOS diode, which runs at twice
  the PMOS diode's current. This keeps each mirror device a little over its VDSAT, where the
  cascodes leave the most room at the outputs. The bias unit is not at the least width of
  0.42 um, because there the models that sign-off simulates with find no DC solution for an nfet
  of L 20 um with every terminal at 0 V at the ss corners, which is how the bias group's dummies
  sit. An ngspice operating point of one such device at ss, -40 C failed, and one of W 0.45 um or
  more converged.

Hand sizing also gives the voltages that the mirror's outputs see at every corner, for its bench.
The I_R outputs reach the M1 and M2 drains, which the I_R swap moves between VS + VGS(M2) and
VS + VGS(M1). VS may sit anywhere within 15 mV of VREF, where the OTA's CMFB holds the output
common mode (review case C3). The N*I_R outputs reach the integrator's summing nodes, which the
integrator is to hold at 0.8 V. We allow them 0.1 V either way while C1 dumps its charge, since the
integrator is not designed yet.

==========  ==================  ==================  ==================
corner      drain low (V)       drain middle (V)    drain high (V)
==========  ==================  ==================  ==================
tt          1.2504              1.2898              1.3292
tt_cold     1.2598              1.2991              1.3385
tt_hot      1.2503              1.2897              1.3291
ss_cold     1.3163              1.3529              1.3895
ss_hot      1.3452              1.3820              1.4188
ff_cold     1.2070              1.2500              1.2930
ff_hot      1.1713              1.2143              1.2574
==========  ==================  ==================  ==================

The summing nodes sit at 0.7, 0.8 and 0.9 V at every corner. At ss_hot the I_R source into M1's
drain keeps 0.201 V, which leaves no room for a cascode there, so that output is a plain PMOS copy.

Lockable range of C1
--------------------

The paper's sweep runs C1 = Cf from 0.25 to 1.1 pF at I_R of 1 and 5 uA (review finding R9). The
loop can hold Ip between a floor that leaves M2 a tenth of I_R and the Ip at which the PMOS source
falls to 0.20 V. At tt this gives:

=====  =================  =========================================================
I_R    C1 that can lock   paper points
=====  =================  =========================================================
1 uA   0.340 to 1.509 pF  0.5, 0.6, 0.75, 1.0 and 1.1 pF lock, 0.25 pF cannot
5 uA   0.892 to 1.117 pF  1.0 and 1.1 pF lock, 0.25, 0.5, 0.6 and 0.75 pF cannot
=====  =================  =========================================================

The conductance at each end includes the g_ds of the PMOS sources, which at the top end for 1 uA
is 3.4 % of the chord conductance.

Charge balance
--------------

N*I_R is sunk from the M1-side summing node and sourced into the M2-side node (review finding R1).
Per period the differential charge is 2*C1*I_R/g - 2*N*I_R*T, which vanishes at g = C1/(N*T).
Injections of one sign on both sides cancel in the difference and cannot balance. Test sizing-6.5
runs an ideal switched-capacitor model of both sides in ngspice at 0.9 times the balance
conductance. The integrators part by 1.600 mV a period against 1.600 mV by hand. At the balance
conductance they hold within 0.2 uV a period (sizing-6.6), and with two sinks they ramp by the whole
14.4 mV of C1's differential charge over 2 pF (sizing-6.7).

Top wiring
----------

The top cell is not drawn yet, but its wiring will load the OTA's outputs and the coupler's summing
nodes. Hand sizing estimates that load from the plan's Layout section, and the ota bench carries it
as C_TOP_OUTP, C_TOP_OUTN, C_TOP_SUMP and C_TOP_SUMN, so that the row ota_unity_gain holds with
the top cell's wiring in place.

- The plan puts the triode array between the OTA and the Gm cell and the capacitor array beside
  it. Each net runs about 150 um on metal2 between VSS shields, from the OTA's exit across the
  triode array to the capacitor array's spine.
- A track 0.3 um wide takes the metal2 coefficients of the kit's Magic extraction rules, 17.5 aF/um2
  of area and 37.76 aF/um of fringe to the substrate, and 50 aF/um of sidewall to each shield at
  the least spacing. That is 0.181 fF/um, or 27.1 fF over the route.
- Each net also takes the wiring of its ports on both arrays, the larger side's figure on the
  extracted arrays rounded up to the fF. Test sizing-12.6 holds these within 5 % of the arrays that
  ``signoff extract`` gives.

=================  ===========  ======================  ==========  ==========
net                route (fF)   capacitor array (fF)    triode      total (fF)
                                                        array (fF)
=================  ===========  ======================  ==========  ==========
OUTP, OUTN         27.1         80                      23          130.1
summing nodes      27.1         91                      24          142.1
=================  ===========  ======================  ==========  ==========

The estimate raises the OTA's counted load at tt from 650 fF to 812 fF. Hand sizing's pair current still
takes gm for 1.61 times 200 MHz into the load without it, and the note OTA gives what the bench
measures with it.

Hand figures against ngspice
----------------------------

The tests compare each hand figure that later steps use with an ngspice operating point of the
devices at the hand operating point (sizing-9.1 to 9.8), and the resulting tau with one simulation
of the loop's operating point, in which bench servos set the PMOS source gate and VTUNE and an AC
analysis of M1' gives g_ds0 and C_x (sizing-10.1 and 10.2).

=====================================  ===========  =============  ==========
figure                                 hand         ngspice        difference
=====================================  ===========  =============  ==========
VGS of M1 at Ip + I_R, tt              0.84429 V    0.84429 V      0.0002 %
diode gm + g_ds at Ip, tt              18.669 uA/V  18.669 uA/V    0.001 %
g_ds0 of M1' at VTUNE, tt              18.293 uA/V  18.279 uA/V    0.08 %
VSG of the PMOS source at Ip, tt       0.96694 V    0.96642 V      0.05 %
tau per volt on VGS of M1', tt         6.397 /V     6.403 /V       0.1 %
g_ds/g_m of M101, tt                   0.4283 %     0.4285 %       0.05 %
follower gain, body on source, tt      0.9868       0.9865         0.04 %
follower gain, body on VSS, tt         0.8416       0.8421         0.06 %
VSG of the OTA pair, ss_cold           0.90734 V    0.90735 V      0.001 %
tau, tt                                31.76 ns     31.79 ns       0.08 %
tau, ss_hot                            31.97 ns     31.95 ns       0.06 %
=====================================  ===========  =============  ==========

The hand figures interpolate tables of the same models, so they agree closely. The comparison is
there to catch a lost finger count, a swapped sign or an offset by VREF, each of which would show
as a factor of 2 or more. The VSG of the PMOS source differs by 0.52 mV because the test's diode
connection puts the device at a VSD of 0.97 V rather than 0.49 V.
