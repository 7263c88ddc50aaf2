OTA
===

The coupler's OTA is a fully differential folded cascode with a PMOS input pair. The pair folds into
NMOS sinks, NMOS cascodes carry the signal to the outputs, and cascoded PMOS sources load them. Two
boosters drive the cascodes' gates and hold the folding nodes at a reference, which raises the
output resistance where the headroom leaves each NMOS only about 0.2 V. A CMFB compares the
midpoint of an averager across the outputs with VREF and steers part of the sinks. A bias branch
from the IBIAS pin makes every current and bias voltage, so the cell holds no ideal source. The
schematic is ``xschem/ota.sch``, and every size comes from the sizes source.

Ports
-----

============  ==============================================================
port          use
============  ==============================================================
INP, INN      inputs, the gates of the PMOS pair (the coupler's SUMN and SUMP)
OUTP, OUTN    outputs, which rise with INP and INN respectively
MID           the averager's midpoint, which the Gm cell's CMFB will share
VREF          the CMFB's reference for the output common mode
IBIAS         bias current in, into the diode of one sink unit
VDD, VSS      supply and ground, n-wells and substrate
============  ==============================================================

Devices and sizes
-----------------

Each device is a number of unit instances, no multiplier. The table gives the units at the sizes of
the commit that added the OTA. I is the unit current that IBIAS sets, 10.6 uA, twice the pair's
106 uA over the tail's 20 units (the note Hand sizing, section Operating point at tt).

======================  =====================  ======  =====  =================================
device                  unit (W/L in um)       units   each   role
======================  =====================  ======  =====  =================================
M1, M2                  pfet 5/0.15            40      1      input pair, n-wells on TAIL
MT                      pfet 10/1              20      1      tail, 20 I
MLN, MLP                pfet 10/1              4       2      loads, 4 I each
MQN, MQP                pfet 5/0.25            4       2      load cascodes
MSN, MSP                nfet 10/0.5            8       2      fixed sinks
MCN, MCP                nfet 10/0.5            6       2      sinks under the CMFB
MKN, MKP                nfet 6/0.35            2       2      cascodes, gates from the boosters
MBTN, MBTP              pfet 10/1              1       2      booster tails, I each
MBAN, MBBN, MBAP, MBBP  pfet 2.5/0.6           1       4      booster pairs
MBMN, MBON, MBMP, MBOP  nfet 2.5/0.6           1       4      booster mirror loads
MCT                     pfet 10/1              4       1      CMFB tail, 4 I
MCA, MCB                pfet 20/0.15           2       2      CMFB pair, MID against VREF
MCDA, MCDB              nfet 10/0.5            2       2      CMFB diodes, MCDB gives VCMFB
MCAC, MCBC              nfet 6/0.35            2       2      cascodes of the CMFB diodes
MRS, MRC                nfet 10/0.5, 6/0.35    1       2      IBIAS input and VFR
MNH, MPH                nfet 2/2, pfet 10/1    1       2      reference diode V1 and its feed
MPD, MPDC, MNP, MNPC    source, p-cascode,     1       4      the PMOS bias VBP
                        sink, n-cascode
MPC, MNC                pfet 10/1, sink        1, 3    2      the load cascodes' gate VBPC
RAP, RAN                xhigh poly 0.35/500    1       2      averager, OUTP and OUTN to MID
CAP, CAN                MiM 2.7 x 2.7          1       2      bypass of each averager resistor
======================  =====================  ======  =====  =================================

- **Bias.** IBIAS enters the drain of MRC, whose source drives the drain of the sink unit MRS and
  whose gate is V1, so MRS carries IBIAS at the folding node's VDS and its gate sets every sink.
  The node between them is VFR, the boosters' reference. VBP comes the same way from a PMOS unit
  under its cascode, so the loads carry their share at their own VSD.
- **Boosters.** Each is a PMOS pair with an NMOS mirror load. The folding node drives the
  inverting side and VFR the other, and the output drives its cascode's gate.
- **CMFB.** MCB takes VREF and MCA the midpoint. MCDB, a diode under its cascode, sets VCMFB, so
  a midpoint above VREF raises VCMFB and the sinks pull the outputs down. At balance the CMFB
  carries 6 I of each 14 I sink.
- **Averager.** Two xhigh poly resistors of 3.7 MOhm at tt, with no gate on the outputs
  (review case C1). Hand sizing holds them at 2 MOhm or more at every corner (2.77 MOhm at
  ff_hot). The common-mode loop runs through them to a midpoint loaded by the Gm cell's CMFB pair,
  about 0.4 pF, which puts a pole near 200 kHz in that loop. A 15 fF capacitor across each
  resistor passes the outputs' common mode to the midpoint above that pole. Its load on each
  output is 2 % of the differential load.

Operating point
---------------

The bench ``ota`` lists VDS less VDSAT of every transistor of the cell at the operating point of
the coupler (``characterise/ota.tcl``, its table margins.txt in each run's folder). The table gives
the least of each device's units in mV, from ``signoff run signoff/accoupler.toml`` on the commit
that added the OTA, on the schematic. Every device keeps 50 mV or more at every corner. The sinks
and the diodes of the bias stack, which sit at the folding node's VDS, are the closest, at 66 mV
at ss_cold.

==========  ========  ========  ========  ========  ========  ========  ========
device      tt        tt_cold   tt_hot    ss_cold   ss_hot    ff_cold   ff_hot
==========  ========  ========  ========  ========  ========  ========  ========
M1, M2      902       1088      636       1157      712       996       547
MT          499       374       685       122       426       649       957
MLN, MLP    104       89        127       66        103       112       151
MQN, MQP    918       975       840       815       680       1135      999
MSN, MSP    79        71        86        72        88        69        84
MCN, MCP    78        70        84        72        87        68        82
MKN, MKP    220       265       161       261       155       269       167
MBTN, MBTP  320       274       401       75        199       474       604
MBAN, MBAP  420       475       326       474       325       476       326
MBBN, MBBP  210       295       76        291       72        299       80
MBMN, MBMP  596       654       521       671       538       636       503
MBON, MBOP  803       831       765       851       786       811       744
MCT         445       315       638       78        389       565       894
MCA         455       579       266       619       317       527       208
MCB         451       576       260       617       312       523       200
MCAC        419       504       307       516       320       490       294
MCBC        423       507       313       519       325       494       301
MCDA        84        74        94        77        96        72        92
MCDB        80        71        88        75        92        69        85
MRC         419       504       307       518       320       490       294
MRS         84        74        94        76        96        72        92
MNH         607       667       531       685       549       650       513
MPH         763       775       745       573       542       976       948
MPD         102       88        121       68        101       108       140
MPDC        772       917       562       948       592       887       530
MPC         1038      1146      881       1157      892       1135      869
MNP         83        72        96        71        95        73        96
MNPC        385       338       461       144       265       533       658
MNC         399       344       485       158       296       532       674
==========  ========  ========  ========  ========  ========  ========  ========


Bench
-----

The bench ``xschem/ota_bench.sch`` puts the OTA in the coupler's own network: Cin and Cf of four
MiM units each, M1'p and M1'n of the triode unit with their gates at hand sizing's VTUNE for the
corner, the four recovery units on each side parked at VREF, cload of 0.25 pF on each output, and
C_MID, hand sizing's estimate of the Gm CMFB pair on the midpoint. Sign-off runs it through
``characterise/ota.tcl``, which puts the corner's parameters in front.

- **Loop gain.** A probe at each output, a voltage source in series and a current source beside
  it, gives the differential loop gain T from two AC analyses, one with the voltage driven and one
  with the current, by Middlebrook's combination. pm_deg is 180 degrees plus T's phase where
  abs(T) is 1.
- **Gain.** A = v(out)/v(in) of the OTA in place is T over the network's feedback factor from the
  first analysis. dc_gain_db is A at 10 Hz, where M1' closes the loop and carries no current, and
  ugf_mhz is where abs(A) is 1.
- **Operating point.** The output common mode less VREF, the offset between the outputs, which M1'
  refers to the input at unity gain, and the supply current of the cell with its bias branch.

The table comes from the same sign-off run, on the schematic.

========  ============  ==========  ========  ============  ============  ===========
corner    gain (dB)     UGF (MHz)   PM (deg)  CM - VREF     VDS margin    supply (uA)
                                              (mV)          (mV)
========  ============  ==========  ========  ============  ============  ===========
tt        69.4          338         63.8      3.8           77.9          424.6
tt_cold   71.2          393         58.3      2.8           69.8          423.8
tt_hot    65.3          276         68.7      6.1           76.2          426.2
ss_cold   71.0          390         58.6      1.8           65.8          416.2
ss_hot    66.1          276         69.6      4.7           72.0          422.2
ff_cold   70.3          379         58.0      3.9           67.7          428.6
ff_hot    63.8          266         67.6      7.6           80.0          429.6
========  ============  ==========  ========  ============  ============  ===========

The project rows hold 60 dB, 200 MHz and 45 degrees, the specification's limits for the OTA, with
15 mV on the output common mode and 50 mV on every VDS margin. All hold on the schematic, with
3.8 dB of gain and 33 % of unity-gain frequency to spare at ff_hot. The hot corners set both,
where the pair's gm is lowest. On 30 fixed-seed mismatch samples at tt the offset has a 3-sigma of
8.0 mV, inside the stretch row's 10 mV.

Checks of the bench
-------------------

- **Loop gain.** Test ota-5.1 breaks the loop at the OTA's inputs with a 1 GH inductor, which
  closes it at DC, drives the inputs through 1 F, and loads the summing nodes with the input
  pair's gate capacitance at its operating point in place of the inputs. At tt it agrees with the
  probe within 0.39 dB and 0.43 degrees from 1 MHz to twice the crossover of 168 MHz.
- **Unity-gain frequency.** Test ota-5.2 compares ugf_mhz with gm of the pair over 2 pi times the
  load that hand sizing counts (cload, Cf in series with Cin, and 0.1 pF of the OTA's own). At tt
  the bench gives 338 MHz against 395 MHz by hand, 0.857 of it. The folding node's pole and the
  junction capacitance of the OTA's own devices take the rest.
- **Common-mode loop.** The common-mode loop runs inside the OTA, from the outputs through the
  averager to the CMFB pair, so the bench's probes cannot break it. Test ota-6.1 takes the CMFB
  pair's gates off the midpoint in a copy of the schematic netlist and puts the same probe between
  the two. At every corner the loop has 32 to 44 dB at low frequency, crosses over at 5.4 to
  9.0 MHz and keeps 70 to 99 degrees of phase margin. Without the bypass capacitors the loop would
  carry the midpoint's pole near 200 kHz besides the outputs' own, two poles far below the
  crossover.

Wiring balance
--------------

The coupler's CMRR rests on the P and N halves of the OTA seeing equal wiring. The bench ``wiring``
(``characterise/wiring.tcl``) reads the flat netlist that sign-off extracts with R and C and sums,
for each of OUTP, OUTN, INP and INN, every capacitor with a node on the net or on one of its pieces
NET__*, which resistors join to it.

- A capacitor between two of the four nets counts for both.
- A capacitor between two pieces of the same net stores no charge and counts for none.
- The MiM bypass capacitors and the devices' own capacitance are in the kit's models, not in
  capacitor lines, and do not count.

=====================  ==============================================================
figure                 meaning
=====================  ==============================================================
outp_ff, outn_ff       capacitance on each output, in fF
inp_ff, inn_ff         capacitance on each input, the coupler's summing nodes, in fF
output_mismatch_pct    difference of OUTP and OUTN over the larger, in %
input_mismatch_pct     difference of INP and INN over the larger, in %
=====================  ==============================================================

The project rows ota_output_wiring and ota_input_wiring hold each mismatch to 2 %. The capacitors
do not change with the corner, so the bench has no_corners. A missing netlist or subcircuit, a
capacitor line or value that does not parse, and a net without a capacitor each fail the run. The
schematic has no wiring capacitors, so both rows are pending until the layout is drawn.

Test wiring-6.2 checks the sums against ngspice. It drives each net of a cell of capacitors and
resistors at 1 V and 1 kHz, holds every other group of nodes that resistors join at AC ground, and
takes the capacitance from the imaginary part of the source's current. The groups come from the
resistors and not from the names, so a piece counted twice, a swapped net or a factor of 2 shows.
The four nets agree to four digits. We ran the same comparison once on the reference mirror
extracted with R and C, with its transistors left out, on the commit that added the bench. It gave
39.191 fF on SINK_NIR and 26.2505 fF on SOURCE_NIR by the sums, against 39.191 fF and 26.2506 fF
in AC.

The tail device halved
----------------------

The specification's fault "the tail device halved" is the patch ``tests/faults/ota_tail_halved.patch``,
which halves the width of the tail unit in the sizes source. Two faults run it after
``make netlists``, one on the project row ota_gain and one on ota_unity_gain. Both are caught in the
sign-off run. A run of the bench on the schematic netlisted from the patched sizes gave 45.6 dB and
139 MHz at ff_hot. The
specification's own faults on spec:ota_dc_gain and spec:ota_ugf wait for the top cell.

Run time
--------

One run of the bench takes about 4 s on one core, half for the AC analyses and half for the
operating point that lists the margins. A sign-off run holds it at seven corners and on 30
samples. On a clean clone with an empty HOME, ``.ci/run`` took 164 s on the commit that added the
OTA's bench runner, where its sign-off group spec took about 20 s and faults 21 s.

What is not covered yet
-----------------------

- The OTA's layout, its extraction with R and C, and the benches ota and wiring on the extracted
  netlist.
- The output common mode on mismatch samples. In a run of eight samples at tt it lay 3 mV below to
  19 mV above VREF, where the corner rows hold 15 mV. The CMFB pair's offset lands on it directly.
- The bypass capacitors are MiM units in the schematic. The layout may draw them otherwise.
