OTA
===

The coupler's OTA is a fully differential folded cascode with a PMOS input pair. The pair folds into
NMOS sinks, NMOS cascodes carry the signal to the outputs, and cascoded PMOS sources load them. Two
boosters drive the cascodes' gates and hold the folding nodes at a reference, which raises the
output resistance where the headroom leaves each NMOS only about 0.2 V. A CMFB compares the
midpoint of an averager across the outputs with VREF and steers part of the sinks. A bias branch
from the IBIAS pin makes every current and bias voltage, so the cell holds no ideal source, and a
start-up takes that branch out of its state at zero current at power-up. The schematic is
``xschem/ota.sch``, and every size comes from the sizes source.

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

Schematic
---------

.. image:: ../build/schematic/ota.svg

The schematic ``xschem/ota.sch`` draws the circuit as it works. VDD runs at the top and VSS at the
bottom. The input pair and its tail stand in the middle, and each half's stack of load, load
cascode, boosted cascode and sinks stands beside it, the P half at the left as the mirror image of
the N half. The pair's drains run as wires to the folding nodes, and each booster stands outside its
half with its output wired to its cascode's gate. The CMFB stands under the pair, the averager at
the right and the bias branch at the left, with the start-up between it and the P half's booster. Labels carry the bias nets, the boosters' inputs and the
bodies. ``make schematics`` draws it as ``build/schematic/ota.svg``, which this note shows, and test
schematic-7.1 holds its netlist to the devices and nets of the earlier grid drawing. In CI on the
commit that redrew it, lvs passed and the bench's figures moved by 0.02 % at most against the run
before (231.0 MHz at ff_hot_1v62_high either way). The devices and nets are the same, and the
elements stand in another order in the netlists.

Devices and sizes
-----------------

Each device is a number of unit instances, no multiplier. The table gives the units of the sizes
source. I is the unit current that IBIAS sets, 12.4 uA, twice the pair's 124 uA over the tail's 20
units (the note Hand sizing, section Operating point at tt).

======================  =====================  ======  =====  =================================
device                  unit (W/L in um)       units   each   role
======================  =====================  ======  =====  =================================
M1, M2                  pfet 5/0.15            40      1      input pair, n-wells on TAIL
MT                      pfet 10/1              20      1      tail, 20 I
MLN, MLP                pfet 10/1              6       2      loads, 6 I each
MQN, MQP                pfet 5/0.25            6       2      load cascodes
MSN, MSP                nfet 10/0.5            4       2      fixed sinks
MCN, MCP                nfet 10/0.5            12      2      sinks under the CMFB
MKN, MKP                nfet 6/0.35            4       2      cascodes, gates from the boosters
MBTN, MBTP              pfet 10/1              2       2      booster tails, 2 I each
MBAN, MBBN, MBAP, MBBP  pfet 20/0.6            1       4      booster pairs
MBMN, MBON, MBMP, MBOP  nfet 2.5/0.6           1       4      booster mirror loads
MCT                     pfet 10/1              8       1      CMFB tail, 8 I
MCA, MCB                pfet 20/0.15           8       2      CMFB pair, MID against VREF
MCDA, MCDB              nfet 10/0.5            4       2      CMFB diodes, MCDB gives VCMFB
MCAC, MCBC              nfet 6/0.35            4       2      cascodes of the CMFB diodes
MRS, MRC                nfet 10/0.5, 6/0.35    1       2      IBIAS input and VFR
MNH, MPH                nfet 2/2, pfet 10/1    1       2      reference diode V1 and its feed
MPD, MPDC, MNP, MNPC    source, p-cascode,     1       4      the PMOS bias VBP
                        sink, n-cascode
MPC, MNC                pfet 10/1, sink        1, 4    2      the load cascodes' gate VBPC
MUP                     pfet 0.42/20           1       1      start-up, pulls START up
MUS                     nfet 2/2               1       1      start-up, sinks START on V1
MUK                     nfet 2/2               1       1      start-up, sinks VBP on START
RAP, RAN                xhigh poly 0.35/500    1       2      averager, OUTP and OUTN to MID
CAP, CAN                MiM 2.7 x 2.7          1       2      bypass of each averager resistor
======================  =====================  ======  =====  =================================

- **Bias.** IBIAS enters the drain of MRC, whose source drives the drain of the sink unit MRS and
  whose gate is V1, so MRS carries IBIAS at the folding node's VDS and its gate sets every sink.
  The node between them is VFR, the boosters' reference. VBP comes the same way from a PMOS unit
  under its cascode, so the loads carry their share at their own VSD. VBPC is the diode MPC at the
  current of the four units of MNC, so the loads keep the VSG of MPC at four times their current,
  less the VSG of their cascodes, across them.
- **Start-up.** The branch has a second stable state, at zero current. With V1 low, MRC blocks
  IBIAS, so the pin rises to VDD, MNPC leaves VBP near VDD and MPH stays off. MUP, with its gate on
  VSS, pulls the node START up, and START turns on MUK, which pulls VBP down. MPH then feeds MNH
  and V1 rises. MUS, a unit of MNH with its gate on V1, pulls START to within 15 mV of VSS once the
  branch runs, and MUK turns off. MUP has the least W over L that the models reach. Hand sizing
  checks that it draws under a tenth of the unit current at every corner of the configuration, and
  its report gives 0.26 uA at ss_cold to 1.09 uA at ff_cold.
- **Boosters.** Each is a PMOS pair with an NMOS mirror load. The folding node drives the
  inverting side and VFR the other, and the output drives its cascode's gate. The pair's units are
  eight times as wide as its loads', so that the booster's own pole stays well above the OTA's
  unity-gain frequency and its VSG leaves the booster tails room at ss_cold.
- **CMFB.** MCB takes VREF and MCA the midpoint. MCDB, a diode under its cascode, sets VCMFB, so
  a midpoint above VREF raises VCMFB and the sinks pull the outputs down. At balance the CMFB
  carries 12 I of each 16 I sink. Its diodes are four units each, since the ratio of MCDB to the
  24 units it steers sets most of the output common mode's spread on mismatch (section Mismatch).
- **Averager.** Two xhigh poly resistors of 3.7 MOhm at tt, with no gate on the outputs
  (review case C1). Hand sizing holds them at 2 MOhm or more at every corner (2.77 MOhm at
  ff_hot). The common-mode loop runs through them to a midpoint loaded by the Gm cell's CMFB pair,
  about 0.4 pF, which puts a pole near 200 kHz in that loop. A 15 fF capacitor across each
  resistor passes the outputs' common mode to the midpoint above that pole. Its load on each
  output is 2 % of the differential load.

Operating point
---------------

The bench ``ota`` lists VDS less VDSAT of every transistor of the cell at the operating point of
the coupler (``characterise/ota.tcl``, its table margins.txt in each run's folder). It leaves out
the start-up's transistors, those with a terminal on START, since MUS works in the triode region and
MUK is off once the branch runs (test ota-2.6). The table gives
the least of each device's units in mV, from ``signoff sim signoff/accoupler.toml ota --schematic``
on the commit that gave the OTA its fourth bias sink unit, on the schematic. Every device keeps
50 mV or more at every corner. The booster pairs' output devices MBBN and MBBP are the closest, at
65 mV at ss_hot. Hot, the pairs' VSG falls, which brings their common source down toward their
drains at the cascodes' gates. The sinks and their bias units follow at
78 to 84 mV at ff_cold and ss_cold. The loads MLN and MLP, which set the margin before the fourth
bias sink unit, keep 99 mV at ss_cold.

==========  ========  ========  ========  ========  ========  ========  ========
device      tt        tt_cold   tt_hot    ss_cold   ss_hot    ff_cold   ff_hot
==========  ========  ========  ========  ========  ========  ========  ========
M1, M2      890       1078      621       1148      697       986       531
MT          481       358       664       105       404       633       936
MLN, MLP    145       126       173       99        147       150       198
MQN, MQP    860       922       775       764       616       1083      935
MSN, MSP    91        81        101       82        103       79        99
MCN, MCP    91        80        100       82        103       78        98
MKN, MKP    204       252       140       250       135       256       145
MBTN, MBTP  375       317       470       120       270       514       670
MBAN, MBAP  371       440       257       438       255       443       259
MBBN, MBBP  214       308       70        303       65        312       75
MBMN, MBMP  619       676       544       694       562       659       526
MBON, MBOP  774       808       728       828       749       788       708
MCT         466       330       667       93        418       579       922
MCA         423       555       223       595       274       503       166
MCB         423       555       223       594       274       503       166
MCAC        411       498       298       510       310       485       286
MCBC        411       498       298       510       310       485       286
MCDA        92        81        103       84        106       79        100
MCDB        92        81        103       84        106       79        100
MRC         409       496       295       510       308       483       283
MRS         94        82        106       84        108       80        103
MNH         614       673       539       691       557       656       521
MPH         726       744       701       542       497       945       905
MPD         142       125       167       101       146       146       188
MPDC        725       875       509       908       541       843       477
MPC         1051      1157      897       1168      909       1146      886
MNP         93        80        107       78        106       81        108
MNPC        352       311       421       116       224       506       618
MNC         318       274       390       91        203       461       578
==========  ========  ========  ========  ========  ========  ========  ========

Bench
-----

.. image:: ../build/schematic/ota_bench.svg

The bench ``xschem/ota_bench.sch`` puts the OTA in the coupler's own network: Cin and Cf of four
MiM units each, M1'p and M1'n of the triode unit with their gates at hand sizing's VTUNE for the
corner, the four recovery units on each side parked at VREF, cload of 0.25 pF on each output, and
C_MID, hand sizing's estimate of the Gm CMFB pair on the midpoint. C_TOP_OUTP and C_TOP_OUTN add
130.1 fF on each output and C_TOP_SUMP and C_TOP_SUMN 142.1 fF on each summing node, hand sizing's
estimate of the top cell's wiring (the note Hand sizing, section Top wiring). Sign-off runs the bench
through ``characterise/ota.tcl``, which puts the corner's parameters in front.

- **Loop gain.** A probe at each output, a voltage source in series and a current source beside
  it, gives the differential loop gain T from two AC analyses, one with the voltage driven and one
  with the current, by Middlebrook's combination. pm_deg is 180 degrees plus T's phase where
  abs(T) is 1.
- **Gain.** A = v(out)/v(in) of the OTA in place is T over the network's feedback factor from the
  first analysis. dc_gain_db is A at 10 Hz, where M1' closes the loop and carries no current, and
  ugf_mhz is where abs(A) is 1. A in place carries Cf from the input to the output, a right-half-plane
  zero at gm over Cf, so abs(A) falls more slowly than one over f above about 100 MHz.
- **Operating point.** The output common mode less VREF, the offset between the outputs, which M1'
  refers to the input at unity gain, and the supply current of the cell with its bias branch.

Each cell of the table gives the schematic's figure and then the extracted OTA's. The schematic's
come from ``signoff sim signoff/accoupler.toml ota --schematic`` and the extracted OTA's from
``signoff sim signoff/accoupler.toml ota``, both on the commit that gave the OTA its fourth bias sink
unit. The last four corners are the crossings that the project keeps (section Corner
crossings).

================  ============  ==========  ===========  ===========  ============  =============
corner            gain (dB)     UGF (MHz)   PM (deg)     CM - VREF    VDS margin    supply (uA)
                                                         (mV)         (mV)
================  ============  ==========  ===========  ===========  ============  =============
tt                70.6 / 70.4   493 / 318   79.6 / 73.4  -0.2 / 1.1   90.8 / 82.0   632.3 / 631.9
tt_cold           72.5 / 72.2   595 / 377   78.3 / 70.1  -0.1 / 1.2   80.1 / 71.6   630.8 / 630.3
tt_hot            65.8 / 65.7   376 / 254   80.3 / 75.6  -0.3 / 1.1   70.2 / 71.0   634.8 / 634.4
ss_cold           72.4 / 72.0   590 / 373   79.7 / 71.4  0.2 / 1.5    78.4 / 73.8   618.5 / 617.6
ss_hot            66.6 / 66.4   380 / 252   80.9 / 76.1  -0.3 / 1.0   65.3 / 66.1   628.4 / 628.1
ff_cold           71.7 / 71.4   571 / 371   76.7 / 69.2  -0.2 / 1.3   78.3 / 69.5   638.3 / 637.8
ff_hot            64.5 / 64.3   350 / 250   79.4 / 75.0  -0.4 / 1.2   74.7 / 75.6   639.9 / 639.6
ff_hot_1v62_high  65.0 / 64.9   310 / 235   79.9 / 75.6  -0.2 / 1.4   74.8 / 75.7   630.8 / 630.4
ff_hot_1v62_low   64.2 / 64.0   345 / 247   79.5 / 75.1  -0.2 / 1.4   74.8 / 75.7   630.8 / 630.4
tt_hot_1v62_high  66.0 / 65.8   359 / 247   80.6 / 76.0  -0.2 / 1.2   70.2 / 71.1   629.6 / 629.2
tt_hot_1v98_high  66.4 / 66.3   365 / 250   80.5 / 75.9  -0.4 / 1.0   70.1 / 71.0   638.9 / 638.6
================  ============  ==========  ===========  ===========  ============  =============

The project rows hold 60 dB, 200 MHz and 45 degrees, the specification's limits for the OTA, with
15 mV on the output common mode and 50 mV on every VDS margin. Every row holds at every corner on
the extracted OTA, which is what sign-off judges.

- **Unity-gain frequency.** The extracted OTA keeps 234.6 MHz at ff_hot_1v62_high, its slowest
  corner, 17.3 % over the row. Its wiring costs 24 % there against the schematic.
- **Phase margin.** The extracted OTA keeps 69.2 degrees at ff_cold, 7.5 degrees less than the
  schematic.
- **Gain.** The least is 64.0 dB at ff_hot_1v62_low, where the averager's resistors are lowest.
- **Common mode and supply.** The output common mode sits 1.0 to 1.5 mV above VREF on the extracted
  OTA, 1.3 to 1.6 mV above the schematic's, and the supply current is 618 to 640 uA.
- **VDS margin.** The booster pairs' output devices set it on both netlists, 66.1 mV at ss_hot on the
  extracted one.

Corner crossings
----------------

The specification's ranges allow process tt, ss or ff, 1.62 to 1.98 V, -40 to 125 C, and passives
high or low apart from the transistors. Of those 24 crossings the seven corners hold four. We ran the
OTA's bench at all 24 on the extracted OTA of the commit that gave it its fourth bias sink unit,
outside CI, with ``signoff sim`` on a copy of the configuration that adds the other 16 crossings as
corners, and hand sizing's operating points for each crossing from ``make`` on that copy.

Across extractions of one layout the unity-gain frequency of a corner moves by up to 0.03 %, as
372.23 against 372.12 MHz at ss_cold on the OTA before its fourth bias sink unit. In the run of the
crossings and the run of the bench table, two extractions of the same layout gave the same figures
at all eleven corners of the configuration to six digits, and a third gave 372.72 against
372.75 MHz at ss_cold.

The table lists the crossings by unity-gain frequency, with the name of the corner where the
configuration holds one.

=======  =====  =====  ========  ================  =========  =========  ========  ==========  ========
process  temp   VDD    passives  corner            gain (dB)  UGF (MHz)  PM (deg)  VDS        CM - VREF
         (C)    (V)                                                                margin     (mV)
                                                                                   (mV)
=======  =====  =====  ========  ================  =========  =========  ========  ==========  ========
ff       125    1.62   high      ff_hot_1v62_high  64.9       234.6      75.6      75.7        1.4
ff       125    1.98   high                        65.2       237.4      75.5      75.6        1.2
tt       125    1.62   high      tt_hot_1v62_high  65.8       246.6      76.0      71.1        1.2
ff       125    1.62   low       ff_hot_1v62_low   64.0       246.8      75.1      75.7        1.4
tt       125    1.98   high      tt_hot_1v98_high  66.3       249.5      75.9      71.0        1.0
ff       125    1.98   low       ff_hot            64.3       249.6      75.0      75.6        1.2
ss       125    1.62   high      ss_hot            66.4       252.3      76.1      66.1        1.0
ss       125    1.98   high                        66.9       255.1      76.0      66.1        0.8
tt       125    1.62   low                         64.9       257.6      75.5      71.1        1.2
tt       125    1.98   low                         65.3       260.5      75.3      71.0        1.0
ss       125    1.62   low                         65.4       262.2      75.5      66.1        1.0
ss       125    1.98   low                         65.9       265.2      75.3      66.1        0.8
ff       -40    1.62   high                        71.8       351.6      70.2      68.4        1.7
ff       -40    1.98   high                        72.6       356.9      70.0      69.5        1.3
ff       -40    1.62   low                         70.6       366.2      69.5      68.4        1.7
tt       -40    1.62   high                        72.1       366.8      71.0      71.1        1.5
ff       -40    1.98   low       ff_cold           71.4       371.4      69.2      69.5        1.3
tt       -40    1.98   high                        73.2       372.4      70.6      72.1        1.1
ss       -40    1.62   high      ss_cold           72.0       372.7      71.4      73.8        1.5
ss       -40    1.98   high                        73.4       378.8      70.7      74.6        0.9
tt       -40    1.62   low                         70.9       380.0      70.0      71.1        1.5
ss       -40    1.62   low                         70.8       384.9      70.2      73.8        1.5
tt       -40    1.98   low                         71.9       385.5      69.5      72.1        1.1
ss       -40    1.98   low                         72.0       390.9      69.3      74.6        0.9
=======  =====  =====  ========  ================  =========  =========  ========  ==========  ========

The first draw of the OTA missed 200 MHz at four crossings hot at the low supply or with high
passives, by up to 15 MHz at ff_hot_1v62_high, and mismatch samples at ss_hot missed it too.
The configuration keeps those four crossings as corners, so every row of the OTA and the reference
mirror holds there in every sign-off run.

- **Unity-gain frequency.** Every process is slowest hot with high passives, whose MiM capacitance is
  13 % above typical and loads the outputs through Cf and Cin. ff_hot_1v62_high is the least of all.
  ff at 125 C and 1.98 V with high passives comes within 2.8 MHz of it, as the supply moves the
  unity-gain frequency by little. We hold the samples at the lower supply, where the first draw
  missed most.
- **Gain.** The averager's resistance is least hot with low passives, and ff_hot_1v62_low keeps the
  least gain, 64.0 dB. It is a corner of the configuration.
- **Phase margin.** It is least cold, at ff_cold, a corner of the specification. Every other cold
  crossing keeps 69.3 degrees or more.
- **VDS margin.** It is least at ss hot, 66.1 mV at both supplies, set by the booster pairs' output
  devices. The passives leave it as it is, so ss_hot holds the least. Cold, ff at 1.62 V keeps the
  least, 68.4 mV.
- **Common mode.** Every crossing keeps it within 1.8 mV of VREF.

What we changed
~~~~~~~~~~~~~~~

The slow crossings came from a complex pole pair of the boosted cascodes, set by the folding node's
capacitance of about 440 fF and the booster's own output pole, and from the wiring on the cascode
gates GP and GN. We worked on the schematic with the extracted wiring capacitance of the first layout
lumped on its nets, outside ``make``, then on the extracted OTA.

- The fold current went from 4 I to 6 I a side, with loads and load cascodes of six units and NMOS
  cascodes of four, so that the folding node's pole moves out with its conductance. The NMOS
  cascodes carry 1.5 I a unit, against 2 I before, since three units would have no common centroid
  in the mirrored placement.
- The booster tails are two units, and the booster pairs went to 10/0.6, which moves the booster's
  pole out. They are 20/0.6 since the margin on the samples at ss_cold (section Mismatch). One
  unit at twice the current gained 15 % of unity-gain frequency in one run but cost 14 mV of VDS
  margin, and was not kept.
- The sinks are four fixed units and twelve under the CMFB, where eight and six were. In the lumped
  runs this cut the output common mode's sigma on 30 samples from 8.3 mV to 5.3 mV.
- The CMFB's diodes are four units on a tail of 8 I, and its pair eight units, which keeps the pair's
  VSG and so the tail's VSD at ss_cold. With four units the tail kept 45 mV over VDSAT there on the
  extracted OTA.
- Hand sizing's pair current went from 114 uA to 124 uA (the note Hand sizing, section Operating
  point at tt).
- Hand sizing takes its sizes at the specification's seven corners. With the crossings among its
  choices the pair current rose until the NMOS cascodes left saturation at ss_hot, so the crossings
  only get operating points.

Mismatch
--------

The configuration holds the OTA's gain, unity-gain frequency, phase margin and VDS margin on 30
fixed-seed mismatch samples at ff_hot_1v62_high, its slowest crossing. It holds the VDS margin on 30
samples at ss_cold and at ss_hot as well, where the margin is least, and the output common mode on
the samples at ff_hot_1v62_high and on 30 at tt. The table gives the extracted OTA's figures from
``signoff sim signoff/accoupler.toml ota`` on the commit that added the start-up, with the sigma of
the 30 samples.

==================  =================  =========  ==========  =======  =======
figure              corner             least      greatest    mean     sigma
==================  =================  =========  ==========  =======  =======
gain (dB)           ff_hot_1v62_high   64.3       65.2        64.8     0.2
UGF (MHz)           ff_hot_1v62_high   226.4      250.5       236.2    5.8
PM (deg)            ff_hot_1v62_high   75.3       75.7        75.5     0.1
VDS margin (mV)     ff_hot_1v62_high   66.3       80.4        73.3     3.3
VDS margin (mV)     ss_cold            54.0       75.9        68.4     5.0
VDS margin (mV)     ss_hot             56.5       70.8        64.2     3.4
CM - VREF (mV)      ff_hot_1v62_high   -6.82      10.79       1.92     4.38
CM - VREF (mV)      tt                 -6.48      9.87        1.60     4.04
==================  =================  =========  ==========  =======  =======

The start-up's three devices changed the order in which the netlist draws each device's mismatch,
so these are other samples than before it, with the same seeds. The row
ota_output_common_mode_spread holds their 3-sigma at tt, 13.72 mV, against its 15 mV. The start-up
itself moves no sample. With MUK's drain taken off VBP in
copies of the extracted netlist, the 30 samples at tt gave the same common mode to six digits (9.87429
mV on sample 7, runs of ``characterise/ota.tcl`` outside ``make``).

- **Unity-gain frequency.** It follows the supply current, since the tail and the loads copy IBIAS
  through one unit each of MRS, MNP and MPD. On 30 schematic samples at ff_hot_1v62_high, four units
  of each with four times IBIAS cut sigma from 8.4 MHz to 6.3 MHz for 68 uA more. A pair current
  8.8 % higher raised the mean by 7.5 % for 50 uA more, so we kept the single units and raised the
  pair current.
- **Common mode.** On 30 schematic samples at ff_hot_1v62_high of the earlier sizes, the output
  common mode followed the error of MCDB's two units against the 24 units that they steer, with a
  correlation of -0.84. The ratios of the tail and the loads to the bias units showed 0.22 or less,
  and twice the CMFB pair's units left sigma where it was. With four diode units on a CMFB tail of
  8 I, sigma on the extracted OTA at ff_hot_1v62_high fell from 4.90 mV to 4.15 mV and the greatest
  sample from 15.10 mV to 9.25 mV.

VDS margin at ss_cold
~~~~~~~~~~~~~~~~~~~~~

Before the fourth bias sink unit the configuration held the VDS margin on samples at
ff_hot_1v62_high only. On the 30 samples at ss_cold the extracted OTA kept 38.2 mV at least
(sample 6) with a mean of 54.3 mV, and 7 of the 30 fell under the project row's 50 mV, in a run of
``signoff sim signoff/accoupler.toml ota --corner ss_cold --samples 30`` on the commit before the
change. The corner itself kept 57.6 mV.

- The loads MLP and MLN were the closest in most samples. Their VSD is the VSG of the diode MPC at
  three units of current less the VSG of the load cascodes. MPC is a single unit, so its offset moves
  every load at once.
- The booster tails were the closest in samples 6 and 8, at 38.2 and 45.0 mV. Their VSD is VDD less
  the folding node and the booster pair's VSG.
- MPD, under its cascode at the loads' current density, kept 48.2 mV in sample 7, and the sinks on
  FOLDP 46.9 mV in sample 27.

We tried two changes on the schematic's 30 samples at ss_cold, with ``signoff sim
signoff/accoupler.toml ota --schematic --corner ss_cold --samples 30`` on copies of the sizes source
and the schematic netlist, outside ``make``. Those samples differ from the extracted OTA's, as the
netlists order the devices differently.

===================================  =========  ======  ==========  =========================
change                               least      mean    under      closest devices
                                     (mV)       (mV)    50 mV
===================================  =========  ======  ==========  =========================
none                                 40.2       58.2    5           loads, booster tails
four bias sink units                 50.5       64.8    0           booster tails
four units and booster pairs 20 um   60.6       74.8    0           sinks
===================================  =========  ======  ==========  =========================

- Four units of MNC under MPC raise the loads' VSD. At the corner on the schematic their margin rose
  from 63 mV to 99 mV at ss_cold, and MPD's from 65 mV to 101 mV.
- Booster pairs twice as wide lower their VSG and give the tails the room, from 75 mV to 120 mV at
  ss_cold. Their pole moves out with them, and the schematic's unity-gain frequency at ss_cold rose
  from 541 MHz to 590 MHz.

We kept both. On the extracted OTA of that commit the samples at ss_cold kept 55.5 mV at least
(sample 11, a sink on FOLDP) with a mean of 68.1 mV, and those at ss_hot 56.2 mV (sample 28, a
booster pair's output device), so the configuration holds both. Every other row of the OTA holds at the eleven
corners and at the 24 crossings (section Corner crossings).

- The unity-gain frequency gained 3.6 MHz at ff_hot_1v62_high, to 234.6 MHz, and 6.2 MHz on the
  least sample there, to 217.0 MHz.
- The gain rose by 0.2 dB at its least corner, to 64.0 dB, as the loads sit deeper in saturation.
- The phase margin fell by 0.3 degrees at ff_cold, to 69.2 degrees.
- The supply current rose by 9 to 11 uA on the schematic, about the unit current that the fourth
  unit of MNC draws through MPC, and by 1.5 to 6 uA on the extracted OTA.
- The layout's fourth unit of MNC takes the slot of MRS in the sinks, and MRS stands beside MNP
  (section Layout).

Checks of the bench
-------------------

- **Loop gain.** Test ota-5.1 breaks the loop at the OTA's inputs with a 1 GH inductor, which
  closes it at DC, drives the inputs through 1 F, and loads the summing nodes with the input
  pair's gate capacitance at its operating point in place of the inputs. At tt it agrees with the
  probe within 0.24 dB and 0.27 degrees from 1 MHz to twice the crossover of 133 MHz, on the
  schematic.
- **Unity-gain frequency.** Test ota-5.2 compares ugf_mhz with a hand figure. The load that hand
  sizing counts is cload, the top cell's wiring, Cf in series with Cin and the summing node's wiring,
  and 0.1 pF of the OTA's own, 812 fF at tt. With the zero of Cf, abs(A) is
  gm * sqrt(1 + (w Cf / gm)^2) / (w C), which is 1 at w = gm / sqrt(C^2 - Cf^2), 545 MHz at tt. The
  bench gives 449 MHz on the schematic, 0.825 of it, and the folding node's pole takes the rest.
  Below the zero abs(A) follows gm over the counted load within 6 %.
- **Common-mode loop.** The common-mode loop runs inside the OTA, from the outputs through the
  averager to the CMFB pair, so the bench's probes cannot break it. Test ota-6.1 takes the CMFB
  pair's gates off the midpoint in a copy of the schematic netlist and puts the same probe between
  the two. At every corner the loop has 37 to 50 dB at low frequency, crosses over at 8.5 to
  17.1 MHz and keeps 72 to 89 degrees of phase margin. Without the bypass capacitors the loop would
  carry the midpoint's pole near 200 kHz besides the outputs' own, two poles far below the
  crossover.

Start-up
--------

.. image:: ../build/schematic/startup_bench.svg

The bench ``startup`` (``xschem/startup_bench.sch``, run by ``characterise/startup.tcl``) puts the
OTA in the OTA bench's network without the probes and ramps VDD from 0 V to the corner's supply,
with no initial condition and no nodeset. VREF, VTUNE and the inputs' bias ramp with VDD. IBIAS
comes from a PMOS mirror of two source units, MFD and MFO, whose reference I_REF ramps to the unit
current with VDD, so the pin can rise to VDD as a real feed lets it. The project rows give the ramp
as 1 us, 10 us and 100 us, and the runner runs the bench on the extracted OTA and on its schematic
netlist. It fails a deck that sets a node (tests startup-2.1 to 2.4).

- **Figures.** 50 us after the ramp, the output common mode less VREF and the OTA's supply current,
  which V_IDD carries without the mirror.
- **Rows.** The common mode holds 15 mV of VREF. The supply holds 600 to 660 uA, the live OTA's
  618 to 640 uA at the eleven corners in the OTA bench with 3 % on each side for the mirror that
  feeds IBIAS here.
- **Hand figures.** At tt the supply current agrees within 5 % with the 50 unit currents that the
  OTA draws from VDD, 620 uA (test startup-5.1, 632.0 uA in the bench), and the common mode within
  1 mV with the OTA bench's operating point (startup-5.2).
- **Fault.** The fault ``ota_startup_kick_off`` ties MUK's gate to VSS in the layout, and the
  extracted OTA then stays at zero current, 174 to 177 mV under VREF and 186 uA at tt.

The table gives the figures of ``signoff sim signoff/accoupler.toml startup`` on the commit that
added the start-up, over the three ramps, on the schematic and then on the extracted OTA.

================  ==================  ==================  ==================
corner            CM - VREF (mV)      CM - VREF (mV)      supply (uA)
                  schematic           extracted           extracted
================  ==================  ==================  ==================
tt                -0.25 to -0.23      1.13                631.6
tt_cold           -0.09 to -0.03      1.24                628.0
tt_hot            -0.34 to -0.32      1.10                637.2
ss_cold           0.23 to 0.95        1.50 to 1.53        611.5 to 620.1
ss_hot            -0.64 to -0.26      1.05                626.1 to 627.0
ff_cold           -0.17 to -0.07      1.32                639.2
ff_hot            -0.39               1.20                646.0
ff_hot_1v62_high  -0.30 to -0.16      1.42                630.4 to 630.6
ff_hot_1v62_low   -0.16 to -0.15      1.41                630.6 to 630.7
tt_hot_1v62_high  -0.43 to -0.23      1.20                628.7
tt_hot_1v98_high  -0.44 to -0.39      1.01                644.3
================  ==================  ==================  ==================

The schematic draws 612.2 to 646.3 uA. After the 1 us ramp at ss_cold the outputs still ring with
a period of about 40 us, under 1 mV and decaying, on both netlists. The extracted OTA's 620.1 uA
there depends on the transient's steps, since a run of the same deck to 250 us gave 613.0 uA at
50 us and 612.3 uA at 250 us.

Layout
------

The layout is ``layout/cells/ota.tcl``, drawn with the project's primitives (the note Matched-layout
primitives, sections Mirrored placement and Assembly of blocks). Its tiers stand from the top on one
vertical axis, and every block is its own guard ring. Nets of the P half (INN, FOLDP, GP, BAP, BTP,
LP, OUTP) take their spines and buses at the left and their N partners the mirror-image slots at
the right.

==========  ==================  ============================================  ====  =============
tier        block               groups (devices)                              ring  size (um)
==========  ==================  ============================================  ====  =============
1           ota_startup_source  MUP, under the buses                          VDD   67.44 x 5.65
2           ota_startup_sinks   MUK, MUS                                      VSS   15.44 x 7.59
3           ota_sources         tail (MT), sources (MLP, MLN, MCT and the     VDD   29.48 x 134.12
                                bias PMOS), load cascodes (MQP, MQN, MPDC)
4           ota_pair            pair (M2, M1) as a checkerboard of 8 x 10     TAIL  22.30 x 75.70
5           ota_booster_p       MBBP, MBAP                                    BTP   11.78 x 26.23
5           ota_booster_n       MBAN, MBBN, the mirror image of the P side    BTN   11.78 x 26.23
6           ota_sinks           booster loads, cascodes (MKP, MKN, MCAC,      VSS   30.26 x 120.35
                                MCBC, MNPC, MRC), sinks (MSP, MSN, MCP, MCN,
                                MCDA, MCDB, MNC), bias (MRS, MNP), MNH
7           ota_averager        RAP, RAN, CAP, CAN                            VSS   22.18 x 50.65
8           ota_cmfb            MCA, MCB                                      CT    19.32 x 50.44
==========  ==================  ============================================  ====  =============

- **Matching.** Every matched group is a mirrored common centroid. The bias devices of one unit
  fill spare slots and are held to no centre. The booster tails MBTP and MBTN stand at the two ends
  of the sources' first and last rows as mirror images, and the spare slots of the middle column
  hold MPC, MPD and MPH. The four units of MNC fill the middle column of the sinks, and MRS and
  MNP stand as mirror images in a row of their own. The units right of each row's middle stand
  flipped.
- **Start-up.** MUP is 20 um long, so its row between two dummies is 67 um wide, and its block
  stands at the top with the buses passing over it (the note Matched-layout primitives, section
  Assembly of blocks). MUK and MUS take a ring of their own, since a spine of START in the NMOS
  block would widen its ring and leave the diffusion of its middle column more than 15 um from the
  p-tap (rule LU.2). START has the outermost bus at the right.
- **Tracks.** P and N nets trade places in the channels from one row to the next. In the pair the
  dummies' gate track stands between INN and INP, and a body track between the inputs and the
  folding nodes.
- **Buses.** VSS and VDD, 4 um wide, stand on either side of each output's bus, so every other
  exit crosses them and not the outputs. A quiet net stands between two sensitive ones, on a
  1.2 um pitch. VSS, VDD, TAIL, VFR and MID have a bus on each side.
- **Averager.** Each resistor is a snake of 12 segments of 41.45 um, which Magic extracts as
  500.03 um, so the block is no wider than the NMOS block and the buses stand close to every block.

The sizes are Magic's bounding boxes of the blocks, and the cell is 82.26 um by 489.43 um,
40,261 um2, on the commit that added the start-up. The start-up's two tiers made the cell 17.24 um
taller, and START's bus 1.2 um wider. On that commit ``signoff run signoff/accoupler.toml --only
drc,lvs,pex`` passes drc (the KLayout deck and Magic's full rules), lvs against the xschem netlist
and pex, and ``make structure`` passes with 302 units, 68 dummies, 33 rows, 9 guard rings and every
centroid 0.0000 um off its centre. The extracted netlist holds 2725 fF of wiring and 13,996
resistors.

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
outputs    69.99       69.39       0.86 %
inputs     56.69       55.98       1.24 %
=========  ==========  ==========  ==========

The figures come from ``signoff sim signoff/accoupler.toml wiring`` on the commit that gave the OTA
its fourth bias sink unit. The outputs are wired
as mirror images but for the bias devices of one unit, which no pair mirrors. The inputs differ most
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
one on the project row ota_gain and one on ota_unity_gain. Both are caught in the sign-off run of
CI on the commit that repaired the OTA, at 58.1 dB at ff_hot_1v62_low (6 of 11 corners under 60 dB)
and 143.1 MHz at ff_hot_1v62_high (7 of 11 under 200 MHz). With the fourth bias sink unit, CI on the
commit that made the start's window a figure caught them at 58.2 dB (5 of 11) and 148.2 MHz (7 of
11) at the same corners. The specification's own faults on
spec:ota_dc_gain and spec:ota_ugf wait for the top cell.

Run time
--------

When the extracted netlist held 10,787 resistors, ngspice's default solver took 17 s for one of the
three operating points of a run of the bench, so sign-off's simulations use KLU, which took about
3 s and gave the same figures to five digits. They also allow 500 Newton iterations for an operating
point. With ngspice's default of 100, sample 10 at ff_hot_1v62_high on one extraction of the OTA went
on to gmin stepping, which ended on a false point with MID at -5.9e12 V and the outputs above VDD, so
the run failed. With 500 it converged directly, to 226.2 MHz (a run of ``characterise/ota.tcl`` on
that extraction). Extractions of the same layout differ in how Magic names the pieces of a net, which
changes the order of the equations, and the other extractions had converged with 100. The listing
of margins follows the bench's own operating point in the same run. A run on the schematic takes
about 4 s on one core.

In CI of the commit that sized the Gm cell's PMOS sources, sample 10 at ff_hot_1v62_high again went
to gmin stepping with 500 iterations and ended on a false point, with the outputs 1.7 V above VREF.
So the bench now starts from the schematic solution, as the held bench does (the note Tuning loop,
section Benches). The runner solves the bench once with the OTA's schematic netlist, then once on
the extracted OTA with every piece of a net set to that solution's voltage of the net, and the
bench's own operating points start from every node of that second solution. A solution with a node
off the rails fails the run. On the extraction of that CI run the sample then converged without
gmin stepping, to 226.08 MHz (a run of ``characterise/ota.tcl``). In a run of ``signoff sim
signoff/accoupler.toml ota`` on the same tree, on a new extraction, every operating point on the
extracted OTA of all 71 runs (eleven corners and 60 samples) converged without gmin or source
stepping, and the figures matched the earlier ones (230.93 MHz at ff_hot_1v62_high, 210.78 MHz on
the least sample).

The schematic solve itself still started from the bench's nodesets at VREF, and in CI of the commit
that sized the Gm cell's PMOS sources 51 of the OTA bench's 71 schematic solves went to gmin
stepping, though every extracted solve and every bench run reached its point directly. On the OTA
with its fourth bias sink unit, gmin stepping on the schematic of tt sample 19 ended in an overflow
of the poly resistors' body models, and the run failed. So the runner now starts the schematic solve
from hand sizing's voltages at the corner (the note Hand sizing), as nodesets of the nets that set
the point.

==========================  =========================================================
nets                        hand voltage
==========================  =========================================================
OUTP, OUTN, MID, INP, INN   VREF
FOLDP, FOLDN, VFR           VFR of the low-voltage stack at the unit current
TAIL                        VDD less the tail's VSD
V1, IBIAS, VCMFB            the reference diode and the stack's sink gate, which the
                            CMFB's diode matches at balance
VBP, VBPC                   a source unit under its cascode, and a source unit's diode
                            at four units of current, as MPD and MPC are drawn
GP, GN                      a cascode unit's diode with its source on VFR
==========================  =========================================================

After the schematic solve and after the extracted one, the runner takes each of these nets, each
piece of an extracted net included, against a window about its hand voltage. The bench prints the
largest share of a window that a net took as start_window_pct, and the project rows ota_start_window
and ota_start_window_samples hold it to 100 % at every corner and on every sample, so that a false
point fails the bench. The held, loops and reference mirror benches print the same figure, which
rows of their own hold. Each window is twice the largest distance that the bench's eleven corners
and 60 samples showed on the OTA before its fourth bias sink unit, 20 mV on MID to 130 mV on the
cascodes' gates. On the OTA with that unit, the 131 runs of ``signoff sim signoff/accoupler.toml
ota`` came within half of each window but for TAIL, at 32.2 mV of 60 mV (sample 1 at ss_cold).

A solve that ends with a node off the rails is taken again with gmin stepping off, which sends
ngspice to source stepping, and the run fails if that solve is off the rails too (tests ota-9.4 to
9.6). In CI on the commit that added the start-up, the held bench's schematic solve with M1'
doubled at tt_hot_1v62_high ended after gmin stepping with MID at -5.2e8 V, so the fault
m1_prime_width_doubled could not be judged. The same deck reached its true point by source
stepping, MID 0.47 V, and with the second solve the faulted bench read 14.55 ns there (``signoff
sim signoff/accoupler.toml held --corner tt_hot_1v62_high --samples 0`` on a copy with the fault's
patch).

A first version failed the run itself on a net past its window. In CI on that commit the fault of
the tail device halved, a true point with the outputs 41 to 79 mV under VREF and TAIL up to 123 mV
off, then failed every run of the faulted bench, so no row could go from pass to fail and the fault
check failed. As a figure the same point reads 287 % at tt, and the faulted bench's other figures
stand (a run of ``signoff sim signoff/accoupler.toml ota --corner tt --samples 0`` with the
fault's patch applied). Tests ota-7.1 to ota-9.3 hold the hand voltages, the window's share in both
orders and just past and inside its limit, a deck of the bench at ss_cold to the hand voltages of
``build/sizing/points.tcl``, one schematic solve of it, and a false point inside the rails, which
takes more than its window.

None of those 131 runs went to gmin stepping, in the schematic solve, the extracted solve or the
bench's own analyses. The table counts the runs that reached their point without gmin stepping in
two CI runs, before, on the commit that landed the Gm cell, and after, on the commit that made the
start's window a figure. The extracted solve covers the servo and the held point of the held and
loops benches too. Before, the reference mirror's bench solved its own deck once, without a start.

============  ====================  ===========  ===========
bench         solve                 before       after
============  ====================  ===========  ===========
ota           schematic             20 of 71     131 of 131
ota           extracted and bench   71 of 71     131 of 131
held          schematic             1 of 41      37 of 41
held          extracted and later   41 of 41     41 of 41
loops         schematic             1 of 11      7 of 11
loops         extracted and later   11 of 11     11 of 11
mirror        every solve           4 of 41      41 of 41
============  ====================  ===========  ===========

The held and loops benches' schematic solves that still went to gmin stepping are the four hot
corners ff_hot_1v62_high, ff_hot_1v62_low, ss_hot and tt_hot_1v62_high, where the Gm cell's own
nodes have no hand voltages (the note Tuning loop, section Not covered yet). They ended on true
points. In that CI run the largest share of a window was 39.3 % at a corner and 53.7 % on a sample
of the OTA bench (sample 1 at ss_cold), 46.0 % in the held bench and 47.7 % in the reference mirror's.

A sign-off run holds the bench at eleven corners and on 120 samples, and the two tail faults at
eleven corners each. In ``.ci/run`` on a clean clone of the commit that repaired the OTA, on two
cores, the spec group took 434 s, about 12 s a run of the bench, the faults 350 s, and the whole job
1063 s. On the commit that made the start's window a figure, with the held, loops and mirror benches
and 120 samples of the OTA, on eight shared cores, the spec group took 623 s, the faults 635 s and
the whole job 1554 s.

What is not covered yet
-----------------------

- Test ota-6.1 breaks the common-mode loop on the schematic only.
- The VDS margin is held on samples at ff_hot_1v62_high, ss_cold and ss_hot only. ss at 125 C and
  1.98 V keeps the same 66.1 mV as ss_hot at the corner and holds no samples.
- The unity-gain frequency spreads by about 3.6 % sigma through the single bias units MRS, MNP and
  MPD, which the pair current's margin covers rather than removes.
- ff at 125 C and 1.98 V with high passives keeps 2.8 MHz more than the slowest crossing and holds
  no samples.
- The cell is 82.26 um wide and 489.43 um tall, as the tiers stand one under another.
- The start-up bench runs at the eleven corners and holds no mismatch samples.
- The start-up bench feeds IBIAS from a PMOS mirror that can pull the pin to VDD. The top cell's
  bias network, which will feed the pin, is not drawn yet.
