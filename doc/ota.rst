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
the commit that added the OTA's layout. I is the unit current that IBIAS sets, 11.4 uA, twice the
pair's 114 uA over the tail's 20 units (the note Hand sizing, section Operating point at tt).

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
the least of each device's units in mV, from ``signoff sim signoff/accoupler.toml ota --schematic``
on the commit that added the OTA's layout, on the schematic. Every device keeps 50 mV or more at
every corner. The booster tails MBTN and MBTP are the closest, at 58 mV at ss_cold, where the
boosters' pairs take their largest VSG. The sinks and the diodes of the bias stack, which sit at the
folding node's VDS, follow.

==========  ========  ========  ========  ========  ========  ========  ========
device      tt        tt_cold   tt_hot    ss_cold   ss_hot    ff_cold   ff_hot
==========  ========  ========  ========  ========  ========  ========  ========
M1, M2      899       1085      633       1154      708       994       544
MT          489       366       672       113       413       640       944
MLN, MLP    103       88        125       64        101       112       149
MQN, MQP    909       968       830       808       671       1128      989
MSN, MSP    84        74        92        76        94        73        90
MCN, MCP    82        74        90        76        92        71        87
MKN, MKP    211       258       150       253       143       262       156
MBTN, MBTP  300       257       378       58        176       457       581
MBAN, MBAP  424       477       330       476       330       479       331
MBBN, MBBP  206       291       71        287       67        295       75
MBMN, MBMP  598       656       523       673       540       638       505
MBON, MBOP  812       839       776       860       798       819       755
MCT         435       306       626       69        376       556       882
MCA         454       578       266       618       317       526       207
MCB         450       575       260       616       312       522       200
MCAC        414       500       302       512       314       487       289
MCBC        418       503       307       515       319       491       296
MCDA        89        78        100       81        102       76        97
MCDB        85        75        94        79        98        73        91
MRC         414       500       302       514       314       487       289
MRS         88        78        100       80        102       76        97
MNH         610       670       534       688       552       652       516
MPH         745       760       724       558       521       962       928
MPD         101       87        119       67        100       107       139
MPDC        770       916       561       947       592       886       529
MPC         1040      1148      883       1159      895       1136      872
MNP         88        76        101       75        101       77        102
MNPC        370       325       442       130       246       520       639
MNC         386       333       470       147       281       521       659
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

Each cell of the table gives the schematic's figure and then the extracted OTA's. The schematic's
come from ``signoff sim signoff/accoupler.toml ota --schematic`` and the extracted OTA's from
``signoff run signoff/accoupler.toml``, both on the commit that added the OTA's layout.

========  ============  ==========  ===========  ============  ============  =============
corner    gain (dB)     UGF (MHz)   PM (deg)     CM - VREF     VDS margin    supply (uA)
                                                 (mV)          (mV)
========  ============  ==========  ===========  ============  ============  =============
tt        69.5 / 69.3   357 / 251   63.1 / 53.2  3.8 / 6.3     82.5 / 76.2   456.2 / 459.2
tt_cold   71.4 / 71.1   415 / 295   57.7 / 49.8  2.8 / 5.2     73.6 / 67.3   455.4 / 458.8
tt_hot    65.0 / 65.0   292 / 203   68.2 / 57.7  6.1 / 8.7     71.1 / 72.9   458.0 / 460.5
ss_cold   71.1 / 70.8   411 / 291   57.8 / 48.4  1.8 / 4.1     58.0 / 52.9   446.9 / 449.9
ss_hot    65.8 / 65.7   292 / 200   69.0 / 56.4  4.6 / 7.0     66.8 / 68.6   453.6 / 456.1
ff_cold   70.5 / 70.2   400 / 292   57.6 / 51.8  3.9 / 6.8     71.4 / 65.1   460.6 / 464.1
ff_hot    63.6 / 63.5   281 / 200   67.3 / 59.1  7.6 / 10.6    75.0 / 76.9   461.6 / 464.1
========  ============  ==========  ===========  ============  ============  =============

The project rows hold 60 dB, 200 MHz and 45 degrees, the specification's limits for the OTA, with
15 mV on the output common mode and 50 mV on every VDS margin. Every row holds at every corner on
the extracted OTA, which is what sign-off judges.

- **Unity-gain frequency.** The extracted OTA loses about 30 % of it, and the hot corners keep
  200.39 MHz (ss_hot) and 200.48 MHz (ff_hot), under 0.3 % above the row. The section Layout gives
  the cause.
- **Phase margin.** The extracted OTA keeps 48.4 degrees at ss_cold, 9.4 degrees less than the
  schematic.
- **Common mode and supply.** The wiring's resistance moves the output common mode by up to 3 mV
  and the supply current by up to 3.5 uA.
- **VDS margin.** The booster tails set it on both netlists, 52.9 mV at ss_cold on the extracted
  one.

On 30 fixed-seed mismatch samples at tt the offset has a 3-sigma of 7.9 mV on the schematic and
9.7 mV on the extracted OTA, inside the stretch row's 10 mV, from the same runs (the schematic's
with ``--samples 30``).

Checks of the bench
-------------------

- **Loop gain.** Test ota-5.1 breaks the loop at the OTA's inputs with a 1 GH inductor, which
  closes it at DC, drives the inputs through 1 F, and loads the summing nodes with the input
  pair's gate capacitance at its operating point in place of the inputs. At tt it agrees with the
  probe within 0.39 dB and 0.43 degrees from 1 MHz to twice the crossover of 178 MHz, on the
  schematic.
- **Unity-gain frequency.** Test ota-5.2 compares ugf_mhz with gm of the pair over 2 pi times the
  load that hand sizing counts (cload, Cf in series with Cin, and 0.1 pF of the OTA's own). At tt
  the bench gives 357 MHz on the schematic against 423 MHz by hand, 0.844 of it. The folding
  node's pole and the junction capacitance of the OTA's own devices take the rest.
- **Common-mode loop.** The common-mode loop runs inside the OTA, from the outputs through the
  averager to the CMFB pair, so the bench's probes cannot break it. Test ota-6.1 takes the CMFB
  pair's gates off the midpoint in a copy of the schematic netlist and puts the same probe between
  the two. At every corner the loop has 31 to 44 dB at low frequency, crosses over at 5.7 to
  9.7 MHz and keeps 71 to 100 degrees of phase margin. Without the bypass capacitors the loop would
  carry the midpoint's pole near 200 kHz besides the outputs' own, two poles far below the
  crossover.

Layout
------

The layout is ``layout/cells/ota.tcl``, drawn with the project's primitives (the note Matched-layout
primitives, sections Mirrored placement and Assembly of blocks). Its tiers stand from the top on one
vertical axis, and every block is its own guard ring. Nets of the P half (INN, FOLDP, GP, BAP, BTP,
LP, OUTP) take their spines and buses at the left and their N partners the mirror-image slots at
the right.

==========  ================  ==============================================  ====  =============
tier        block             groups (devices)                                ring  size (um)
==========  ================  ==============================================  ====  =============
1           ota_sources       tail (MT), sources (MLP, MLN, MCT and the       VDD   24.80 x 133.12
                              bias PMOS), load cascodes (MQP, MQN, MPDC)
2           ota_pair          pair (M2, M1) as a checkerboard of 8 x 10       TAIL  22.30 x 75.70
3           ota_booster_p     MBBP, MBAP                                      BTP   11.78 x 8.73
3           ota_booster_n     MBAN, MBBN, the mirror image of the P side      BTN   11.78 x 8.73
4           ota_sinks         booster loads, cascodes (MKP, MKN, MCAC, MCBC,  VSS   27.56 x 118.61
                              MNPC, MRC), sinks (MSP, MSN, MCP, MCN, MCDA,
                              MCDB, MNC, MRS), MNP, MNH
5           ota_averager      RAP, RAN, CAP, CAN                              VSS   22.44 x 50.91
6           ota_cmfb          MCA, MCB                                        CT    10.38 x 50.44
==========  ================  ==============================================  ====  =============

- **Matching.** Every matched group is a mirrored common centroid. The bias devices of one unit
  fill spare slots and are held to no centre, and the booster tails MBTP and MBTN stand at the two
  ends of one row as mirror images. The units right of each row's middle stand flipped.
- **Tracks.** P and N nets trade places in the channels from one row to the next. In the pair the
  dummies' gate track stands between INN and INP, and a body track between the inputs and the
  folding nodes.
- **Buses.** VSS and VDD, 4 um wide, stand on either side of each output's bus, so every other
  exit crosses them and not the outputs. A quiet net stands between two sensitive ones, on a
  1.2 um pitch. VSS, VDD, TAIL, VFR and MID have a bus on each side.
- **Averager.** Each resistor is a snake of 12 segments of 41.45 um, which Magic extracts as
  500.03 um, so the block is no wider than the NMOS block and the buses stand close to every block.

The cell is 78.10 um by 451.69 um, 35,277 um2. In the sign-off run on the commit that added it,
drc (the KLayout deck and Magic's full rules), lvs against the xschem netlist and pex pass, and
``make structure`` passes with 254 units, 66 dummies, 31 rows, 7 guard rings and every centroid
0.0000 um off its centre. The extracted netlist holds 2143 fF of wiring and 10,787 resistors.

What the extraction costs
~~~~~~~~~~~~~~~~~~~~~~~~~

While we drew the layout, we ran ``characterise/ota.tcl`` at tt and ff_hot on copies of the
extracted netlist with some of its elements taken out. These runs were at the 1.5 margin of an
earlier sizes source and are not part of ``make``.

- On the first draw, 206.5 MHz and 51.1 degrees at tt against 338 MHz and 63.8 degrees on the
  schematic. With every capacitor taken out the extracted OTA gave 334.6 MHz, and with every
  resistor shorted 210.2 MHz, so the capacitance costs the unity-gain frequency and the resistance
  does not.
- Without the capacitors on GP and GN it gave 272.2 MHz, without those on FOLDP and FOLDN 239.8 MHz,
  and without those on OUTP and OUTN 223.1 MHz. The cascode gates, which the boosters drive, and the
  folding nodes cost most.
- The buses stood side by side on a 0.8 um pitch, and GP carried 38.1 fF, 13.3 fF of it to FOLDP's
  bus. With quiet buses between the sensitive ones on a 1.2 um pitch GP carried 14.6 fF and the OTA
  gave 237.4 MHz. With the outputs' and folding nodes' exits nearest the other blocks it gave
  244.5 MHz.
- Each folding node still carries about 180 fF, 80 fF of it to TAIL inside the pair's block, where
  the drain and source straps of each of the 40 units run side by side, and 44 fF to VSS in the
  NMOS block. Units of one finger have no shared drain, so this is the layout style's price.

At ff_hot the 1.5 margin left 188 to 195 MHz, under the row, which is why hand sizing now takes
1.61 (the note Hand sizing).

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
capacitor line or value that does not parse, and a net without a capacitor each fail the run.

=========  ==========  ==========  ==========
pair       P (fF)      N (fF)      mismatch
=========  ==========  ==========  ==========
outputs    58.37       58.10       0.46 %
inputs     56.51       55.81       1.24 %
=========  ==========  ==========  ==========

The figures come from the sign-off run on the commit that added the OTA's layout. The outputs are
wired as mirror images but for the units of one unit, which no pair mirrors. The inputs differ most
where each leaves the pair's block, beside the dummies' gate track on one side and the channel's
edge on the other.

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
which halves the width of the tail unit in the sizes source that the schematic and the layout both
read. Two faults run it after ``make netlists layouts``, so sign-off extracts the faulted layout,
one on the project row ota_gain and one on ota_unity_gain. Both are caught in the sign-off run on
the extracted OTA, at 40.2 dB and 112.8 MHz at ff_hot. The specification's own faults on
spec:ota_dc_gain and spec:ota_ugf wait for the top cell.

Run time
--------

One run of the bench on the extracted OTA takes about 13 s on one core (a run of
``characterise/ota.tcl`` at ss_hot), and about 5 s on the schematic. The extracted netlist holds
10,787 resistors, and ngspice's default solver took 17 s for one of the three operating points of a
run there, so sign-off's simulations use KLU, which takes about 3 s and gives the same figures to
five digits. The listing of margins follows the bench's own operating point in the same run. A
sign-off run holds the bench at seven corners and on 30 samples, and the two tail faults at seven
corners each. The sign-off run took 3 min 9 s on 8 cores, its spec group 90 s and faults 97 s.

What is not covered yet
-----------------------

- The output common mode on mismatch samples. In the 30 samples of the schematic at tt it lay
  19.1 mV below to 19.4 mV above VREF, where the corner rows hold 15 mV. The CMFB pair's offset
  lands on it directly.
- Test ota-6.1 breaks the common-mode loop on the schematic only.
- The unity-gain frequency keeps under 0.3 % at the hot corners and the booster tails 2.9 mV of
  VDS margin at ss_cold, and more pair current trades one for the other (the note Hand sizing). A
  booster tail with more headroom, or less capacitance on the folding nodes, would free both.
- The cell is 78.10 um wide and 451.69 um tall, as the tiers stand one under another.
