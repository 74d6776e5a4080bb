.. ----------------------------------------------------------------------
.. fcota.rst    folded-cascode amplifier datasheet, SKY130 and SG13G2
.. ----------------------------------------------------------------------

Folded-cascode amplifier (fcota)
================================

1 Circuit
---------

fcota is a single-ended folded cascode with a PMOS input pair, drawn on SKY130 (Sections 1 to 8) and held on its schematic on SG13G2, where its cascodes are gain-boosted (Section 9). On SKY130 the tail M0 feeds the pair M1 and M2, whose n-well is tied to their common source (net tail). The sinks M3 and M4 take the pair's current and the cascode current, the NMOS cascodes M5 and M6 carry the difference up, and the wide-swing PMOS mirror M7 to M10 turns it into the output. The compensation capacitor CC, ten MIM units from out to vss, sets the unity-gain frequency. The schematic is xschem/sky130/fcota.sch. zamtile/blocks/fcota.py holds its topology, and ``make sizing`` (zamtile/design/sizing.py) writes every device size into it, so the sizing and the schematic cannot drift (tests/test_fcota.py sizes it again and compares). The layout is drawn from that schematic's netlist (Section 7).

The ports are listed in Table 1.

Table 1. Ports.

=======  =========  ===================================================
Port     Direction  Description
=======  =========  ===================================================
vdd      supply     1.8 V (1.62 V to 1.98 V)
vss      supply     ground
inp      input      non-inverting input
inn      input      inverting input
out      output     single-ended output
ibias    input      10 uA reference current, sunk by the amplifier
=======  =========  ===================================================

The bias network holds no resistor. The 10 uA at ibias flows into the diode MB0, whose gate drives the sinks M3 and M4, the 5 uA branch MB1 and the 2.25 uA branch MB6. MB1 pulls the current of the PMOS diode MB2, which sets the tail through M0 and the vcn branch through MB4 (2.25 uA). The vcn diode MB3 runs at 1.8 times the sinks' current density at their length, so its overdrive tracks theirs over the corners, and the folding nodes sit 78 mV to 104 mV above the sinks' Vdsat at every corner (Table 6). The PMOS cascodes take their gate vcp from a self-cascode: MB6 pulls 2.25 uA through the diode MB7 and, under it, MB5, one tenth of MB7's width at the same gate, which runs in triode. The drop across MB5 follows the PMOS overdrive over the corners, so the source of M10 (node b) stays 18 mV to 82 mV above the edge of saturation of M8, where a lone diode left 73 mV to 205 mV and cost the top of the output range.

2 Sizing
--------

zamtile/design/sizing.py sizes the amplifier from the device tables that ``make tables`` makes once (zamtile/design/sweeps.py: nfet_01v8 and pfet_01v8 at tt and ss_hot, eleven lengths from 0.15 um to 8 um, drain voltages of 0.3 V and 0.6 V in magnitude, drain noise at 1 MHz with flicker). It proceeds in three steps.

1. The tail current is the smallest step (200 uA to 280 uA in 20 uA steps) whose input noise at the worst of tt and ss_hot meets 7.4 nV/rtHz within 300 uA, bias included. The noise is the drain noise of the pair, the sinks and the mirror from the tables, referred to the input through the pair's gm. It picks 220 uA, so 110 uA a side, and each sink carries 130 uA (the pair's current and a 20 uA cascode branch). At the architecture's 7 nV/rtHz the sizing takes 240 uA and 299.5 uA in all, which leaves the supply row no room (Section 6).
2. The devices of Table 2 get their widths from their gm/Id at tt, the finger width rounded to 0.5 um (the reference MB0 to 0.25 um). The sinks and the bias branches are sized from the reference diode MB0 at its length, and the pair is sixteen units of the primitive case pair_input. Fingers and instances follow the primitive that draws each device (Section 7).
3. MB2 (with MB4 at 0.45 of its width) and the sinks' finger width are trimmed in ngspice at tt until M0 carries 220 uA and each sink 130 uA, both within 0.5 %. The plain ratio leaves the tail short, because the diode MB2 sits at Vds = Vgs, about 1.1 V, and M0 at about 0.5 V. The sinks' fingers are six times as wide as the reference's units and fall in another width bin of the models, so the plain ratio puts about 7 % too much into them.

The thermal column of the tables (sid_thermal) is the channel's thermal noise at the drain on both kits, without flicker noise and without the noise of the series, gate and body resistors. On SKY130 it is the BSIM4 channel source (id). On SG13G2 it is the sum of the two parts into which PSP 103 splits the channel noise, the part that is not correlated with the induced gate noise (idid) and the correlated part as it reaches the drain (igig), and it equals the sid that PSP reports at the operating point. The body and series resistors that the SKY130 tables summed before commit 5d780ff added at most 0.24 % to it wherever Id/W reaches 0.1 nA/um and outweighed it only in the pfet's deep subthreshold, under 1 pA/um, so the sizing and the schematic did not change (tests/test_fcota.py). The gate capacitance cgg is the intrinsic part, without the overlaps, on both kits, as an ac run of the gate current of a 1 um nfet showed on each. The SG13G2 sweep starts at a gate voltage of 0.1 V in magnitude, because the nmos threshold falls to 0.14 V at ss_hot.

Table 2 gives the rule of each device.

Table 2. Sizing rules.

==========  ==========================  ==================================================
Device      Rule                        Figure
==========  ==========================  ==================================================
M0          gm/Id at tt, 220 uA         13.05 /V, L = 1 um, 8 instances of 4 fingers
M1, M2      unit of pair_input          16 instances of 2 fingers of 15 um, L = 0.5 um
M3, M4      13 MB0 diodes, trimmed      130 uA at tt, 2 instances of 2 fingers, L = 8 um
M5, M6      gm/Id at tt, 20 uA          20.35 /V, L = 0.8 um, 2 instances of 2 fingers
M7, M8      gm/Id at tt, 20 uA          14.85 /V, L = 0.5 um, 2 instances of 2 fingers
M9, M10     gm/Id at tt, 20 uA          14.95 /V, L = 1 um, 2 instances of 2 fingers
MB0         gm/Id at tt, 10 uA          5.95 /V, L = 8 um, 2 one-finger units
MB1         one unit of MB0             5 uA
MB2, MB4    trimmed in ngspice          M0 carries 220 uA at tt within 0.5 %, MB4 0.45 of MB2
MB3         from MB0                    1.8 times the sinks' density at 2.25 uA
MB6         from MB0                    0.225 of MB0 (2.25 uA)
MB7         gm/Id at tt, 2.25 uA        14.6 /V, L = 1 um
MB5         a tenth of MB7              triode under MB7, L = 1 um
CC          set at four corners         10 MIM units of 18.85 um by 18.85 um, 7.25 pF
==========  ==========================  ==================================================

The SKY130 models take at most 100 um of width in one instance, so M0 and the pair are repeated instances of one unit, never one instance with m=. Table 3 gives the sizes that ``make sizing`` writes, from ``python -m zamtile.design.sizing build/tables/sky130 --write xschem/sky130/fcota.sch`` at commit 419f212. The trim took two ngspice rounds (MB2 9.82 um: 210.5 uA, 9.39 um: 219.4 uA; sink finger 21.12 um: 138.6 uA, 19.81 um: 130.3 uA).

Table 3. Devices.

=========  ====  =========  ======  ========  =========  ================================
Device     Type  W (um)     L (um)  Fingers   Instances  Role
=========  ====  =========  ======  ========  =========  ================================
M0         pmos  54         1       4         8          tail, 432 um in all
M1, M2     pmos  30         0.5     2         16         input pair, 480 um each
M3, M4     nmos  39.62      8       2         2          sinks, 79.24 um each
M5, M6     nmos  24         0.8     2         2          NMOS cascodes
M7, M8     pmos  18         0.5     2         2          mirror
M9, M10    pmos  36         1       2         2          PMOS cascodes
CC         MIM   18.85 sq.  -       -         10         7.25 pF nominal
MB0        nmos  3.25       8       1         2          reference diode
MB1        nmos  3.25       8       1         1          tail reference branch
MB2        pmos  9.39       1       1         1          tail reference diode
MB3        nmos  0.81       8       1         1          vcn diode
MB4        pmos  4.23       1       1         1          vcn source
MB5        pmos  0.7        1       1         1          vcp self-cascode, lower device
MB6        nmos  1.46       8       1         1          vcp branch
MB7        pmos  7          1       1         1          vcp diode
=========  ====  =========  ======  ========  =========  ================================

CC is larger than the 4.5 pF of architecture Table 6, because the MIM capacitance moves by 11.5 % with the cap corner. Low capacitance at ff_cold costs phase margin and high capacitance at ss_hot costs unity-gain frequency. The NMOS cascodes run at L = 0.8 um and the mirror at L = 0.5 um, against the 1 um and 1.5 um of the architecture, for the phase margin after extraction (Section 6). The finger of the sinks, 19.81 um, lies 0.1 um under the widest finger that the cascode pair draws within the latch-up distance of its taps (19.91 um), so more sink current needs a sink row of more fingers.

Table 4 gives the sizing's figures at the trimmed sizes, from ``python -m zamtile.design.sizing build/tables/sky130 --write`` at commit 419f212.

Table 4. Sizing figures at the schematic's currents (tail 220 uA, sinks 130 uA).

======  ======  =========  =====  ==========  ==========================
Corner  Device  gm (mS)    gm/Id  Vdsat (mV)  Role
======  ======  =========  =====  ==========  ==========================
tt      M1      1.830      16.6   76          input device, 110 uA
tt      M3      0.745      5.7    288         sink, 130 uA
tt      M7      0.297      14.9   101         mirror, 20 uA
ss_hot  M1      1.572      14.3   93          input device
ss_hot  M3      0.569      4.4    381         sink
ss_hot  M7      0.248      12.4   122         mirror
======  ======  =========  =====  ==========  ==========================

The tables predict 5.87 nV/rtHz at tt and 7.20 nV/rtHz at ss_hot, 1.6 % above and 1.9 % below .noise of the whole schematic (5.78 and 7.34 nV/rtHz, Table 11). Plain Eq. 5 of "High resolution interface circuit for closed-loop accelerometer" reads 4.35 and 5.32 nV/rtHz at the same points, 0.753 and 0.725 of .noise, because it has no flicker term and takes the channel noise at 2/3. The gm of the input device from the tables (1.830 mS at tt) agrees with an ngspice sweep of sixteen drawn units at 110 uA (1.831 mS) to 0.1 %. tests/test_sizing.py runs the noise testbench with ``signoff sim --schematic`` at tt and ss_hot on the netlists of ``make netlists``, predicts the noise at the sizes of that netlist, and requires the prediction within 20 % of .noise and Eq. 5 below it. The test fails when a netlist is older than its schematic, as it is after ``make sizing`` until ``make netlists`` runs.

3 Operating point
-----------------

Table 5 gives every device at tt and ss_hot from an ngspice operating point of the schematic with the ac testbench's bias (out held at vcm, inp at vref), from ``make study`` (zamtile/design/study.py) at commit 7b7da72, whose schematic is that of 419f212. Currents and gm are those of all instances of a device. The study runs the kit's model library, and signoff the kit's combined models, so the supply current differs by 0.1 % at tt from the op testbench (Table 11).

Table 5. Operating point, tt (1.8 V, 27 C) and ss_hot (1.62 V, 125 C).

======  =======  =====  ==========  ========  =======  =====  ==========  ========
Device  tt                                    ss_hot
------  ------------------------------------  ------------------------------------
\       I (uA)   gm/Id  Vdsat (mV)  Vds (mV)  I (uA)   gm/Id  Vdsat (mV)  Vds (mV)
======  =======  =====  ==========  ========  =======  =====  ==========  ========
M0      219.4    13.06  123         524       220.3    10.65  149         495
M1      109.7    16.66  74          897       110.1    13.94  92          647
M2      109.7    16.66  75          896       110.2    13.94  92          645
M3      130.3    5.70   287         379       129.8    4.42   376         478
M4      130.4    5.70   287         380       129.8    4.42   376         480
M5      20.7     21.52  69          381       19.6     17.06  90          248
M6      20.7     21.51  68          630       19.6     17.11  89          485
M7      20.7     14.41  104         159       19.6     12.18  123         205
M8      20.7     14.40  104         159       19.6     12.18  123         204
M9      20.7     15.06  100         880       19.6     12.47  120         689
M10     20.7     15.04  100         631       19.6     12.44  121         451
MB0     10.0     5.86   280         859       10.0     4.51   369         892
MB1     5.0      5.86   280         686       5.0      4.50   369         616
MB2     5.0      12.97  124         1114      5.0      10.59  150         1004
MB3     2.7      3.67   431         1058      2.5      2.83   554         1140
MB4     2.7      12.35  137         742       2.5      10.26  158         480
MB5     2.1      3.90   319         163       2.0      3.14   396         207
MB6     2.1      5.96   278         526       2.0      4.50   364         409
MB7     2.1      15.00  101         1111      2.0      12.37  122         1004
======  =======  =====  ==========  ========  =======  =====  ==========  ========

Table 6 gives Vds - Vdsat of every device in the signal path at each corner, from the same run. Every device is saturated at every corner. The least headroom is that of the mirror M7, M8 (18 mV at ss_cold). At ss_cold the tail keeps only 81 mV, falls by about 4 %, and the cascode branches there carry more than 20 uA, because the sinks' wide fingers track their narrow reference units less well at the slow and cold corner. MB5 runs in triode by design.

Table 6. Vds - Vdsat in the signal path (mV).

======  ======  ======  =======  =======
Device  tt      ss_hot  ff_cold  ss_cold
======  ======  ======  =======  =======
M0      401     346     500      81
M1      822     555     1000     1056
M2      821     553     999      1051
M3      92      102     93       79
M4      93      104     94       84
M5      313     158     482      37
M6      562     396     686      588
M7      55      82      44       19
M8      55      82      44       18
M9      780     569     918      982
M10     531     330     714      429
======  ======  ======  =======  =======

4 Output range and rest level
-----------------------------

The output range is the span of out around vcm over which the open-loop gain at 10 Hz holds the 70 dB of the gain row. zamtile/design/study.py sets out with the testbench's servo on a 10 mV grid from 0.1 V to vdd - 0.1 V, and a level that the servo cannot reach within 1 mV counts as outside. The edges are the last levels of the grid that hold 70 dB, so a margin read from them can be up to 10 mV low.

In the front end the sense step moves out from vcm by Vs x 0.2 pF / CF, up or down with the sign of CS1 - CS2. With Vs = vdd - 0.6 V, CF = 1 pF and 50 mV kept for the offset, the range must hold vcm plus and minus the band at every corner, on the extracted layout too ("Design review of the first release", DR-13).

.. code-block:: text

   band = (vdd - 0.6 V) x 0.2 + 0.05 V

The band is 0.254 V at 1.62 V, 0.290 V at 1.8 V and 0.326 V at 1.98 V. Because signoff sets vdd at each corner and the range moves with the supply, the rest level is a line in vdd.

.. code-block:: text

   vcm = vcm_base + vcm_slope x vdd = 0.56 V + 0.25 x vdd

The line puts vcm at the middle of the range at ss_hot, where the range is narrowest, with the same margin on both sides, and well inside it at the other corners. vcm is therefore 0.965 V at 1.62 V, 1.010 V at 1.8 V and 1.055 V at 1.98 V. The two constants and the band are ``.param`` lines of xschem/sky130/levels.spice, which every testbench includes, so a single definition serves them all. signoff copies the included file into the deck of each run. This was tried with ``signoff sim`` at tt and ss_hot on a deck that printed v(cm), and a deck that names a missing file is refused with an error. The study includes the same file, reads vcm and the band back from ngspice, and fails if that band differs from the formula above by more than 0.1 mV. After every run it prints the constants of the line through the middle of the range that the corners share at the lowest and the highest supply, for a design change that moves the range.

Table 7 gives the range against the band at each corner, from ``make study`` at commit 7b7da72. A margin is the distance from an end of the band to the edge of the range beyond it, positive where the range holds the band.

Table 7. Output range for 70 dB of gain against the band.

=======  =======  =======  ========  ==========  =======  ================  ========  ===============  ================  ======
Corner   vdd (V)  Low (V)  High (V)  Middle (V)  vcm (V)  Gain at vcm (dB)  Band (V)  Low margin (mV)  High margin (mV)  Result
=======  =======  =======  ========  ==========  =======  ================  ========  ===============  ================  ======
tt       1.80     0.53     1.50      1.015       1.010    80.8              0.290     190              200               pass
ss_hot   1.62     0.67     1.26      0.965       0.965    78.5              0.254     41               41                pass
ff_cold  1.98     0.44     1.72      1.080       1.055    82.2              0.326     289              339               pass
ss_cold  1.62     0.46     1.31      0.885       0.965    79.1              0.254     251              91                pass
=======  =======  =======  ========  ==========  =======  ================  ========  ===============  ================  ======

The range holds the band at every corner, with 41 mV to spare on each side at ss_hot. The floor follows the folding node (0.465 V at ss_hot, Table 11) plus the Vdsat of M6, and the top the source of M10 less its Vdsat. The swing rows of Section 8 hold the extracted layout to the band in signoff. Architecture Section 5.3 estimated 0.55 V to vdd - 0.4 V.

tests/test_study.py compares the study with the testbenches at tt: the gain at vcm with the ac testbench within 1 dB, and the gain at both ends of the band with the swing testbench within 1 dB, which also must hold out within 1 mV of vcm - band and vcm + band, so a swapped edge or sign moves the levels by 0.58 V and fails the test. It also requires the floor at tt within 0.1 V of the lower folding node plus the Vdsat of M6 at the operating point of the same schematic. In Tables 5 and 7 the floor, 0.53 V, lies 82 mV above the sum, 0.380 V (Vds of M4) and 0.068 V (Vdsat of M6). The study runs the kit's model library and signoff the combined models, and the swing rows in signoff, not Table 7, decide whether the band is held.

5 Testbenches
-------------

The testbenches are xschem schematics (xschem/sky130/ac.sch, noise.sch, op.sch and swing.sch) that ``make netlists`` turns into ngspice decks under build/xschem/sky130, each with its control script in a code block. In each, inp sits at vref = 0.30 V, and a servo (a transconductor into 1 F with 1 TOhm, driving inn through a unity-gain source) holds out at a level at DC, and its loop gain at 10 Hz is below 0.001. The ac, noise and op testbenches hold out at vcm (Section 4). The swing testbench holds it at vcm - band, then sets the sign of the band with ``alterparam`` and holds it at vcm + band after a ``reset``, and measures the gain at each level as the ac testbench does. The reference current comes from vdd, so the supply current includes it. The servo, the load and the sources are elements of the testbenches only. Table 8 lists what each prints.

Table 8. Testbench figures.

========  =========================================  ==========================================
Bench     Figure                                     Measured as
========  =========================================  ==========================================
ac        gain_db                                    gain at 10 Hz into cload
ac        ugf_mhz, pm_deg                            where the gain crosses 0 dB, continuous phase
ac        vfold_v                                    lower of the two folding nodes at the operating point
noise     vn_1mhz                                    input-referred noise at 1 MHz, nV/rtHz
op        idd_ua                                     current from the vdd source, uA
swing     gain_low_db, gain_high_db                  gain at 10 Hz into cload, out at vcm - band and vcm + band
swing     out_low_v, out_high_v                      out at the operating point of each level
swing     hold_low_v, hold_high_v                    the level that the servo was set to
========  =========================================  ==========================================

6 Design steps
--------------

The schematic of commit 6ffe50a met the five rows, but its output range at ss_hot was 0.38 V wide against the 0.51 V that the band of Section 4 needs, and once drawn from the primitives its phase margin after extraction kept 0.4 deg. Two design steps followed, one on the schematic and one on the extracted layout. Table 9 gives each attempt with the rows at their worst corner. Attempts A1 to A9 and the probes behind B2 to B5 ran the testbench decks in ngspice on edited netlists, and were not committed. The others went through ``make sizing``, ``make build netlists`` and ``signoff run signoff/csa_sky130.toml``.

Table 9. Design steps. Gain at ss_hot (dB), UGF at ss_hot (MHz), phase margin at ff_cold (deg), noise at ss_hot (nV/rtHz) and supply at ss_cold (uA). The last column gives, for the schematic steps, the spare of the range beyond the band at ss_hot (mV) or the width of the range there, and for the layout steps the gain at vcm - band at ss_hot (dB). Layout figures are extracted.

====  ====================================================================  =========  =====  =====  =====  =====  ======  ===========
Step  Change                                                                Netlist    Gain   UGF    PM     Noise  Supply  Spare, swing
====  ====================================================================  =========  =====  =====  =====  =====  ======  ===========
A0    the units of the primitives, sinks trimmed (b582677)                  schematic  74.4   21.4   64.6   7.14   294.0   -64
A1    lone vcp diode at L = 1 um                                            schematic  72.2   21.1   56.6   7.09   295.2   rejected
A2    folding nodes lowered, mirror at L = 0.5 um                           schematic  74.6   21.4   66.7   7.07   291.5   range 0.41 V
A3    A2 with sinks and reference 1.3 times wider                           schematic  77.9   21.9   65.1   7.32   287.8   range 0.51 V
A4    A3 with cascodes at L = 1.5 um and 2 um                               schematic  78.8   21.6   53.7   7.34   288.5   rejected
A5    A3 with vcp from the self-cascode MB5, MB7                            schematic  77.6   22.0   64.6   7.30   288.3   range 0.56 V
A6    tail reference cascoded                                               schematic  -      -      -      -      -       no operating point
A7    A5 with sinks trimmed and 2.5 uA bias branches                        schematic  77.2   22.1   65.5   7.35   288.1   26
A8    search over nine parameters around A7                                 schematic  -      -      62-64  7.33   288.0   36 to 46
F4    A8's best with 2.25 uA branches (366423d)                             schematic  78.2   22.28  63.43  7.34   287.7   41
B0    F4 drawn and extracted (8b66329)                                      layout     78.1   21.23  60.41  7.35   287.5   73.9
B1    track orders of the pair                                              layout     78.1   21.25  60.80  7.35   287.5   73.9
B2    B1 with M5, M6 at L = 0.8 um                                          layout     77.1   21.26  62.44  7.35   287.6   72.8
B5    B2 with gm/Id 20.35 for M5, M6, CC of 18.85 um units (214fda0)        layout     77.5   21.19  62.50  7.35   287.5   73.2
C1    B5 with the track order of the cascode mirror (419f212)               layout     77.5   21.20  62.76  7.35   287.5   73.2
====  ====================================================================  =========  =====  =====  =====  =====  ======  ===========

The search of A8 found the rows, the noise and the spare of the range pulling against each other at about these figures: reference units of 3.5 um give 51 mV of spare but 7.41 to 7.43 nV/rtHz. An ideal gain of 30 around M6, tried as a bound only, gave 111 mV of spare at ss_hot and 72.8 deg, so a gain boost of M6 is the largest step left, at an estimated 2 uA to 4 uA. Cascode branches of 21 uA (B3) need sink fingers of 19.99 um, past the widest that the cascode pair draws (19.91 um), so the layout refused them.

Extraction costs the phase margin at the folding nodes and the mirror's gate. With the wiring capacitance of fold1 and fold2 deleted from the extracted netlist of B0, the margin at ff_cold read 63.3 deg against 60.4 deg. Most of it lies inside the input pair, whose drain stripes run beside its source stripes (56 fF between da and s in the case pair_input). A capacitance between the two branches costs about three times as much as one to a supply, because the folding nodes, and mir and fold2, move in opposite directions. The track orders of B1 and C1 therefore keep no node of one branch beside the other branch's: the pair's channels run da, s, db, the cascode pair's sink row xa, s, xb and its cascode row da, xa, db, xb, and the cascode mirror's cascode row in, xa, xb, out. That took fold1 to fold2 from 21.7 fF to 7.5 fF and mir to out from 9.3 fF to 1.7 fF.

7 Layout
--------

zamtile/blocks/fcota.py draws fcota from the library's primitives and nothing else, and ``make build`` writes build/sky130/fcota.gds with its netlist and intent record. Every device's width, length, finger count and instance count comes from the xschem netlist of xschem/sky130/fcota.sch (build/xschem/sky130/fcota.spice), and tests/test_fcota_layout.py compares every device of the layout's netlist with that netlist, name, nets and size, and the drawn gate area with W L of all devices. Table 10 lists the primitives, from the build at commit 419f212.

Table 10. Primitives of fcota.

==========  ================  ===========================================================  =============  ==========
Instance    Devices           Primitive                                                    Size (um)      Area (um2)
==========  ================  ===========================================================  =============  ==========
cc          CC                caparray, 10 units of 18.85 um, centroid, one dummy ring     155.3 x 93.4   14503
sinks       M3 to M6          pair with cascode row, nmos, 4 fingers of 19.81 um, L = 8,   109.1 x 52.7   5753
                              cascodes 12 um, L = 0.8, ABBA
pair        M1, M2            pair, pmos, 32 fingers of 15 um, L = 0.5, two-row            47.9 x 51.5    2465
mirror      M7 to M10         cascode mirror 1:1, pmos, 4 fingers of 9 um, L = 0.5,        26.2 x 47.5    1244
                              cascodes 18 um, L = 1, ABBA
tail        M0                device, pmos, 8 units of 4 fingers of 13.5 um, L = 1          61.6 x 22.7    1396
nbias       MB0, MB1          mirror 2:1, nmos, units of 3.25 um, L = 8, ABBA              49.5 x 13.1    648
vcp_sink    MB6               device, nmos, 1.46 um, L = 8                                 30.8 x 10.3    317
vcn_diode   MB3               device, nmos, 0.81 um, L = 8                                 30.8 x 9.7     297
tail_ref    MB2               device, pmos, 9.39 um, L = 1                                 9.9 x 18.6     184
vcn_source  MB4               device, pmos, 4.23 um, L = 1                                 9.9 x 13.4     133
vcp_lower   MB5               device, pmos, 0.7 um, L = 1                                  9.9 x 9.9      98
vcp_diode   MB7               device, pmos, 7 um, L = 1                                    9.9 x 16.2     160
==========  ================  ===========================================================  =============  ==========

The floorplan puts CC on the left, with the spines of its tracks facing the amplifier. The sinks and their cascodes sit beside it, the input pair directly over them, so that the folding nodes run straight down on metal 3 from the pair's lower drain tracks to the cascodes' sources, and the PMOS mirror beside the pair. The NMOS bias stands in a column right of the sinks, and the tail and the PMOS bias in a row over the pair and the mirror. Every primitive keeps its own ring and dummies. Nets between primitives run on metal 3 risers and metal 4 trunks and never over CC, whose plates are metal 3 and metal 4: out and vss reach CC's spines on metal 1 carried under the array, where their via stacks stand clear of every MIM. vdd runs on a metal 4 rail over the top row and vss on one under the bottom row. The ports are labelled on the metal that the block drew for them (vdd, vss and ibias on metal 4, inp, inn and out on metal 3), and so are fold1 and fold2, which the front end's bench probes on the extracted netlist ("Design review of the first release", DR-17).

The block is 317.9 um by 137.4 um, 43681 um2. CC alone takes 14503 um2 and the primitives 27198 um2 together, so the stretch row amplifier_area (20000 um2) is missed, and no floorplan of these primitives meets it while CC keeps 7.25 pF. The picture below is rendered from build/sky130/fcota.gds by ``python doc/picture.py build/sky130/fcota.gds doc/fcota.png`` (doc/picture.py, the kit's layer colours, wells to metal 4 and labels) at commit 419f212.

.. image:: fcota.png
   :width: 100%

``zamtile check build/sky130/fcota.gds`` finds every matched group at its promised offset (0.0 nm for the ABBA and two-row groups A/B and AC/BC of sinks, pair, mirror and nbias), every dummy (18 of 18 around CC, 2 to 4 at the row ends of each device group) and every ring closed, and ``make check-layout`` runs it. The planted faults ring_deleted and dummy_removed of signoff/csa_sky130.toml check fcota as well.

8 Figures after extraction
--------------------------

signoff extracts the layout with Magic and measures every row on the extracted netlist at each corner. Table 11 gives the schematic figure beside the extracted one, from ``signoff run signoff/csa_sky130.toml --only spec -D fcota_layout=`` (schematic) and ``signoff run signoff/csa_sky130.toml`` (extracted, ending SIGNOFF OPEN on pending rows only), both at commit 419f212, values from build/signoff/csa_sky130/spec/values.csv and vfold_v from the ac runs' logs. Every row is met at every corner after extraction.

Table 11. Schematic and extracted figures, cload = 2 pF (schematic / extracted).

=========================  ===============  ===============  ===============  ===============  =======  ===========================
Row                        tt               ss_hot           ff_cold          ss_cold          Limit    Worst extracted margin
=========================  ===============  ===============  ===============  ===============  =======  ===========================
DC gain (dB)               79.98 / 79.96    77.55 / 77.49    80.93 / 80.96    78.31 / 78.16    >= 70    7.49 dB, ss_hot
UGF (MHz)                  29.44 / 27.94    22.21 / 21.20    39.56 / 37.41    32.25 / 30.78    >= 20    1.20 MHz, ss_hot
Phase margin (deg)         70.71 / 68.49    73.69 / 71.48    65.18 / 62.76    72.08 / 70.51    >= 60    2.76 deg, ff_cold
Noise (nV/rtHz)            5.78 / 5.78      7.34 / 7.35      4.60 / 4.59      4.77 / 4.78      <= 8     0.65 nV/rtHz, ss_hot
Supply current (uA)        280.1 / 280.1    282.2 / 282.1    277.2 / 277.4    287.7 / 287.5    <= 300   12.5 uA, ss_cold
Gain at vcm - band (dB)    77.95 / 77.94    73.20 / 73.19    79.49 / 79.53    77.84 / 77.72    >= 70    3.19 dB, ss_hot
Gain at vcm + band (dB)    79.84 / 79.80    74.72 / 74.67    81.12 / 81.15    75.96 / 75.77    >= 70    4.67 dB, ss_hot
Lower folding node (V)     0.372 / 0.371    0.465 / 0.465    0.306 / 0.306    0.310 / 0.310    >= 0.3   0.165 V, ss_hot (DR-3)
vcm (V)                    1.010            0.965            1.055            0.965            -        -
=========================  ===============  ===============  ===============  ===============  =======  ===========================

The two swing rows are the project's own (at least 70 dB at vcm - band and vcm + band, DR-13); the others are the locked rows of the specification. Extraction takes 1.0 MHz to 2.2 MHz of unity-gain frequency and 1.6 deg to 2.4 deg of phase margin, mostly through the wiring of the folding nodes and of out (Section 6); signoff gives 1831 fF of wiring capacitance in all (figure fcota.wiring_fF). The unity-gain frequency at ss_hot and the phase margin at ff_cold pull against each other through CC and keep 6 % and 4.6 % of margin. DR-3 asks the folding node to stay at 0.3 V or more at ss_hot, where it sits at 0.465 V. Its least, 0.306 V at ff_cold, still holds 0.3 V.

The planted fault pair_fingers cuts M1 and M2 to 4 of their 16 units in the schematic, and signoff rebuilds the netlist and the layout from it. The noise of the extracted, faulted amplifier reads 9.34 nV/rtHz at ss_hot (7.41 at tt, 6.06 at ff_cold, 6.40 at ss_cold), so the noise row fails, as ``signoff run signoff/csa_sky130.toml`` requires of that fault (faults 3 of 3 at commit 419f212).

9 SG13G2
--------

9.1 Circuit
~~~~~~~~~~~

On SG13G2 fcota is the folded cascode of Section 1 with gain-boosted cascodes, held on its schematic (xschem/sg13g2/fcota.sch) until the layout is drawn. At 1.08 V and 125 C a plain cascode leaves the gain near 55 dB (DR-11), so each of the four cascodes takes a boost amplifier that senses the cascode's source and drives its gate. The ports are those of Table 1. Every device is an sg13_lv_nmos or sg13_lv_pmos, and every capacitor a cap_cmim MIM unit. The amplifier holds no resistor.

The boost amplifiers of the NMOS cascodes M5 and M6 are five-transistor amplifiers with PMOS inputs. The tail MQ5 (MQ6) runs from vbp at 2 uA, MR5 takes the reference vfr and MS5 the folding node, and the NMOS mirror MU5, MV5 drives the gate vcn1 (vcn2). Their n-wells sit on vdd rather than on the tail, so that the body effect raises the inputs' Vsg by about 0.1 V. That keeps the output device MS6 saturated at ss_hot, where its tail sits at vfr plus the Vsg of MR6 and its drain at the folding node plus the Vgs of M6. With the wells on the tail, MS6 sat 83 mV in triode at ss_hot and the gain there read 63.6 dB (Table 19, step D7). The boost amplifiers of the PMOS cascodes M9 and M10 are current-mirror amplifiers with NMOS inputs. The tail MQ9 (MQ10) runs from ibias at 0.75 uA, MS9 takes node a (b) and MR9 the reference vbr, and the PMOS mirrors MU, MX and MW, MY with the NMOS mirror MZ, MV fold the difference down to the gate vcp1 (vcp2), which sits near 0.4 V at tt, below the inputs' common source. A five-transistor amplifier cannot reach that level (architecture Section 5.5). Each boost output carries a MIM capacitor to vss (CB5, CB6 of 0.40 pF and CB9, CB10 of 0.11 pF), which keeps its boost loop stable. Without them the phase margin read 23 deg at tt (Table 19, step D2), and with 1.2 pF and 0.8 pF the boosts were slower than the closed loop and left a settling tail (Section 9.5).

The references hold no resistor. vfr, the level that the boosts give the folding nodes, is the drop across MB5, which runs in triode under the diode MB4, fed with 1 uA by MB3 from vbp. The drop follows the NMOS overdrive over the corners, as does the sinks' Vdsat. vbr, the level of a and b, is the drop across MB9 in triode over the diode MB7, fed with 1 uA by MB6 from ibias, and follows the PMOS overdrive of M7 and M8. The tail reference MB1 (5 uA) works through the cascode MB8, whose gate vgn is the diode MB4's, so its drain sits near vfr, the drain voltage of the sinks. The tail and the sinks then err alike over the corners, and the cascode branches, the difference of the two, carry 18.6 uA to 20.8 uA at the four corners (19.7 uA at tt, Table 13). Without MB8 they carried 16 uA at ff_cold after the trim (Table 19, step D4).

9.2 Sizing
~~~~~~~~~~

The sizing of Section 2 runs on SG13G2 with the design choices of Table 12 (``make sizing KIT=sg13g2``, zamtile/design/sizing.py, table SG13G2), from the SG13G2 device tables (``make tables KIT=sg13g2``: sg13_lv_nmos and sg13_lv_pmos at tt and ss_hot, eleven lengths from 0.13 um to 8 um). Step 1 picks the smallest tail whose table noise at the worst corner meets 7.0 nV/rtHz within 300 uA, with the 24 uA of the bias network, the references and the four boost amplifiers. It picks 220 uA (6.770 nV/rtHz at ss_hot, 284 uA in all), where 200 uA leaves 7.046 nV/rtHz. A target under 6.77 nV/rtHz is refused, because the next step, 240 uA, draws 304 uA. Step 2 sizes the devices of Table 12 by gm/Id at tt, and step 3 trims MB2 (with MB3, MQ5 and MQ6, which run at its density) and the sinks' finger in ngspice at tt, in two rounds (MB2 10 um: 212.4 uA, 9.65 um: 219.8 uA; sink finger 2.3 um: 124.2 uA, 2.41 um: 130.8 uA, 2.39 um: 129.6 uA). The boost amplifiers and the references take fixed sizes, chosen in the ngspice steps of Section 9.7.

Table 12. SG13G2 design choices and sizes, from ``make sizing KIT=sg13g2`` at commit 3e28f24.

============  ====  =========  ======  =======  =========  ===================================================
Device        Type  W (um)     L (um)  Fingers  Instances  Rule
============  ====  =========  ======  =======  =========  ===================================================
M0            pmos  20         4       2        22         gm/Id 8.5 /V at tt, 220 uA
M1, M2        pmos  20         0.8     2        36         720 um each, for the flicker noise
M3, M4        nmos  4.78       4       2        13         13 MB0 diodes, finger trimmed to 130 uA at tt
M5, M6        nmos  30         0.5     4        2          gm/Id 26.6 /V at tt, 20 uA
M7, M8        pmos  6          0.5     2        2          gm/Id 12.0 /V at tt, 20 uA
M9, M10       pmos  20         0.5     2        2          gm/Id 18.43 /V at tt, 20 uA
MB0           nmos  2.3        4       1        2          gm/Id 8.38 /V at tt, 10 uA
MB1           nmos  2.3        4       1        1          one unit of MB0, 5 uA
MB2           pmos  9.65       4       1        1          trimmed, M0 at 220 uA at tt within 0.5 %
MB3           pmos  1.93       4       1        1          MB2's density, 1 uA
MB4, MB5      nmos  4, 0.5     1, 8    1        1          vfr self-cascode
MB6           nmos  0.46       4       1        1          MB0's density, 1 uA
MB7, MB9      pmos  8, 1       1, 4    1        1          vbr self-cascode
MB8           nmos  20         1       2        1          cascode of MB1, gate vgn
MQ5, MQ6      pmos  3.86       4       1        1          boost tails, MB2's density, 2 uA
MR, MS 5, 6   pmos  8          2       1        1          boost inputs, wells on vdd
MU, MV 5, 6   nmos  8          8       1        1          boost mirrors
MQ9, MQ10     nmos  0.34       4       1        1          boost tails, MB0's density, 0.75 uA
MS, MR 9, 10  nmos  1          2       1        1          boost inputs
MU to MY      pmos  8          1       1        1          boost mirrors of 9 and 10
MZ, MV 9, 10  nmos  2          2       1        1          boost output mirrors
CC            MIM   22.6 sq.   -       -        10         7.66 pF, sized at ff_cold with the boosts
CB5, CB6      MIM   11.5 sq.   -       -        2          0.40 pF each
CB9, CB10     MIM   6 sq.      -       -        2          0.11 pF each
============  ====  =========  ======  =======  =========  ===================================================

The pair runs at L = 0.8 um, a length of the tables, against the 1 um of architecture Table 6, and is 720 um wide against 480 um, because at 480 um the pair's flicker noise left 8.0 nV/rtHz to 8.4 nV/rtHz at ss_hot (Table 19, steps D2 to D4). The tail, the sinks and their references run at L = 4 um, where the drain voltage moves their currents least. The SG13G2 models are stated for fingers of 0.15 um to 10 um, and every finger lies inside that range. The design choices take 220 uA for the pair, 2 x 20 uA for the cascode branches and 24 uA for the reference (10 uA), the tail reference (5 uA), the references vfr and vbr (1 uA each) and the boost amplifiers (2 x 2 uA and 2 x 1.5 uA), which keeps the bias and the boosts within the 40 uA that the current row leaves (DR-16).

9.3 Operating point and headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Table 13 gives the devices of the signal path and of the bias at tt and ss_hot from an ngspice operating point of the schematic with the ac testbench's bias (out held at vcm, inp at vref = 0.25 V), from ``make study KIT=sg13g2`` at commit 3e28f24. Currents and gm/Id are those of all instances of a device. Every figure of the boost devices is in build/study/sg13g2.txt.

Table 13. Operating point of the SG13G2 schematic, tt (1.2 V, 27 C) and ss_hot (1.08 V, 125 C).

======  =======  =====  ==========  ========  =======  =====  ==========  ========
Device  tt (uA)  gm/Id  Vdsat (mV)  Vds (mV)  ss_hot   gm/Id  Vdsat (mV)  Vds (mV)
======  =======  =====  ==========  ========  =======  =====  ==========  ========
M0      219.8    8.41   211         580       222.7    6.93   258         485
M1, M2  109.9    22.29  116         365       111.3    17.31  150         251
M3, M4  129.6    8.37   219         256       132.1    6.13   290         344
M5      19.7     26.76  114         449       20.8     20.27  147         237
M6      19.7     26.61  114         365       20.8     20.27  147         241
M7, M8  19.7     11.80  166         242       20.8     9.64   206         283
M9      19.7     17.86  131         253       20.8     14.19  166         216
M10     19.7     18.04  130         338       20.8     14.18  166         211
MB0     10.0     8.31   218         437       10.0     6.13   289         475
MB1     4.8      8.39   218         289       4.9      6.15   289         372
MB8     4.8      25.66  114         351       4.9      19.13  150         124
MB2     4.8      8.41   211         561       4.9      6.93   258         584
MQ5,6   2.0      8.39   212         466       2.0      6.83   259         294
MQ9,10  0.7      8.18   222         618       0.7      6.32   284         490
======  =======  =====  ==========  ========  =======  =====  ==========  ========

The supply current is 283.1 uA at tt and 287.9 uA at ss_hot. The cascode branches carry 19.7 uA at tt and 20.8 uA at ss_hot, and 18.6 uA at ff_cold and 20.5 uA at ss_cold in operating points of the same kind. At ss_hot vbp sits low enough that MB8 runs 26 mV into triode, and MB1 then sees 0.37 V against the sinks' 0.34 V, so the tail and the sinks still err alike.

Table 14 gives Vds - Vdsat at every corner from the same run, for the signal path and for the boost device of least headroom. Every device of the signal path is saturated at every corner. The sinks keep the least, 26 mV to 54 mV, because the folding nodes sit at vfr, which follows the sinks' overdrive (0.256 V, 0.344 V, 0.202 V and 0.206 V at the four corners, the ac testbench's vfold_v). The least of the boost devices is MU5, MU6 at ss_hot (28 mV), the diode of the NMOS boosts' mirror, and MS5, MS6 at the other corners. MB5 and MB9 run in triode by design.

Table 14. Vds - Vdsat of the SG13G2 schematic (mV).

==============  ======  ======  =======  =======
Device          tt      ss_hot  ff_cold  ss_cold
==============  ======  ======  =======  =======
M0              369     227     533      201
M1, M2          248     101     314      403
M3, M4          37      54      26       27
M5              336     90      564      217
M6              251     95      362      290
M7, M8          76      78      80       44
M9              123     50      139      273
M10             208     45      342      201
MS5, MS6        89      31      119      68
MU5, MU6        99      28      131      191
MZ9, MZ10       117     47      148      223
==============  ======  ======  =======  =======

9.4 Output range and rest level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sense step on SG13G2 moves out by Vs x 0.2 pF / CF with Vs = vdd - 0.5 V, so the band either side of vcm is (vdd - 0.5 V) x 0.2 + 0.05 V (0.166 V at 1.08 V). The swing rows of the SG13G2 configuration hold the gain at vcm - band and vcm + band to the 60 dB of the gain row. The testbenches take vcm and the band from xschem/sg13g2/levels.spice, vcm = 0.270 V + 0.292 vdd, which is the study's fit through the middle of the 60 dB range common to the corners at 1.08 V and at 1.32 V, 0.585 V at 1.08 V and 0.655 V at 1.32 V. vcm lies at the middle of the output range at ss_cold as well as at ss_hot within 35 mV. Table 15 gives the range for 60 dB and for 70 dB against the band, from ``make study KIT=sg13g2`` at commit 3e28f24, on a 10 mV grid.

Table 15. SG13G2 output range against the band.

=======  =======  ===========  ===========  =======  ========  =================  =================
Corner   vdd (V)  60 dB (V)    70 dB (V)    vcm (V)  band (V)  60 dB margin (mV)  70 dB margin (mV)
=======  =======  ===========  ===========  =======  ========  =================  =================
tt       1.20     0.28 - 0.94  0.30 - 0.93  0.620    0.190     150, 130           130, 120
ss_hot   1.08     0.39 - 0.78  0.42 - 0.75  0.585    0.166     29, 29             -1, -1
ff_cold  1.32     0.22 - 1.09  0.24 - 1.08  0.655    0.214     221, 221           201, 211
ss_cold  1.08     0.23 - 0.87  0.25 - 0.86  0.585    0.166     189, 119           169, 109
=======  =======  ===========  ===========  =======  ========  =================  =================

The 60 dB range holds the band at every corner, with 29 mV to spare on each side at ss_hot. The 70 dB range at ss_hot is 0.33 V wide against the 0.332 V of the band on a 10 mV grid, so the front end's 70 dB holds only at vcm and up to 1 mV of the band's ends there. The swing testbench reads 70.58 dB and 70.62 dB at the two ends at ss_hot (Table 18), just above 70 dB, where the grid of the study does not reach. A probe with MB9 1.2 um wide, which raises vbr and b by 22 mV at ss_hot, widened the 70 dB range there to 0.35 V but took the top of the 60 dB range at ss_cold from 0.87 V to 0.78 V, where M8 leaves saturation, and was not taken.

9.5 Boost gain and settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The study runs the boost amplifiers of M6 and M10 alone, with every outer net held at its operating-point voltage, and reads their inverting gain at 10 Hz and their unity-gain frequency with their own MIM capacitor as the only load. It also runs the whole amplifier with the four boosted gates held at their operating-point voltages (a probe copy of the subcircuit in the study's own decks), and compares both DC gains with a hand calculation, A0 = gm1 (Rn || Rp), with Rn = ro6 + Rf + (gm6 (1 + A6) + gmb6) ro6 Rf, Rf = 1 / (gds4 + gds2), and Rp = ro10 + ro8 + (gm10 (1 + A10) + gmb10) ro10 ro8, from the devices' operating point. Table 16 gives the result from ``make study KIT=sg13g2`` at commit 3e28f24. tests/test_study_sg13g2.py holds simulation and hand calculation within 1.5 dB at tt, with and without the boosts, which catches a factor of 2 (6 dB) or a lost (1 + A) term (about 30 dB).

Table 16. Boost amplifiers and DC gain, simulated and calculated.

======  ===========  ===========  ===========  ===========  =========  =========  =========  =========
Corner  A6 (dB)      f6 (MHz)     A10 (dB)     f10 (MHz)    Boosted    Formula    Held       Formula
======  ===========  ===========  ===========  ===========  =========  =========  =========  =========
tt      31.5         5.4          29.4         9.3          90.3 dB    90.3 dB    59.8 dB    60.6 dB
ss_hot  29.2         4.0          26.3         5.9          83.1 dB    83.4 dB    55.4 dB    56.3 dB
======  ===========  ===========  ===========  ===========  =========  =========  =========  =========

The boosts raise the NMOS side's output resistance 30.6 times at tt and 23.1 times at ss_hot, and the PMOS side's 25.6 and 17.8 times, about 1 + A of each boost, and take the gain at ss_hot from 55.4 dB to 83.1 dB. The plain hand figure reads 0.8 dB to 0.9 dB above the simulation.

The closed-loop step of the study puts fcota in a capacitive loop, CF = 1 pF from out to inn and CIN from inn to a step source, with CIN set at every corner from the pair's input capacitance Cin, measured at inn at 1 MHz in the study's ac run, so that the feedback factor CF / (CF + CIN + Cin) is 0.125 with the pair counted. out carries 2 pF in all, the feedback network's share included. An ideal reset switch holds inn until 40 ns, a step that moves out by 0.1 V comes at 100 ns, and the error is the share of the step that remains 290 ns after it, taken against the level 2 us after the step and against a copy without a step, which carries the same drift from the pair's gate current. Table 17 gives it beside the one-pole figure exp(-2 pi beta f_u t) from the unity-gain frequency of the study's ac run into the same load, from ``make study KIT=sg13g2`` at commit 3e28f24.

Table 17. Closed-loop step at beta 0.125 into 2 pF, error 290 ns after the step (f_u in MHz).

=======  =====  ========  =======  ==========  ===========  ===========  =========  =====
Corner   f_u    PM (deg)  Cin      Error up    Error down   One pole     Tau (ns)   Ratio
=======  =====  ========  =======  ==========  ===========  ===========  =========  =====
tt       34.6   65.3      2.12 pF  0.080 %     0.030 %      0.038 %      40.7       1.10
ss_hot   25.1   68.3      2.06 pF  -0.015 %    -0.081 %     0.326 %      40.7       0.80
ff_cold  45.1   61.6      2.24 pF  -0.024 %    0.014 %      0.003 %      34.8       1.23
ss_cold  38.6   66.8      2.12 pF  0.012 %     0.012 %      0.015 %      32.1       0.97
=======  =====  ========  =======  ==========  ===========  ===========  =========  =====

Every boost is faster than the loop's crossover beta f_u (3.1 MHz at ss_hot, 4.3 MHz at tt), and the step leaves at most 0.081 % of itself at 290 ns at every corner, under the 0.35 % that architecture Table 9 gives the settling at 25 MHz. The ratio is the measured time constant over the one-pole one, 1 / (2 pi beta f_u). A plain loop reads about 0.9, because f_u is read where the gain is 1, about 10 % below the low-frequency gain-bandwidth at this phase margin; the same step with the boosted gates held reads 0.92 to 1.05. tests/test_study_sg13g2.py holds the ratio within 1.25 either way at tt, where a factor of 2 in the time constant moves the error some thirtyfold, and requires each boost's unity-gain frequency above beta f_u. At commit 7097b53 the boost capacitors were 1.2 pF (CB5, CB6) and 0.8 pF (CB9, CB10), the boosts ran at 2.3 MHz and 1.6 MHz at tt, below the crossover, and the step left 0.85 % at ss_hot with a ratio of 1.45 at tt, so the tt case stood as a listed miss until the capacitors came down (Table 19).

9.6 Figures at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff holds the SG13G2 schematic to every amplifier row and to the swing rows at tt, ss_hot, ff_cold and ss_cold. The layout is not drawn yet, so the extracted items of these rows stand in signoff/pending with that reason, and a schematic item that missed would fail the run. Table 18 gives every figure, from ``signoff run signoff/csa_sg13g2.toml --only spec`` at commit 3e28f24 (values from build/signoff/csa_sg13g2/spec/values.csv), with the margin at the worst corner against the row and against the figures that the front end needs of the SG13G2 amplifier (architecture Section 6.2: 70 dB and 25 MHz at ss_hot, 60 deg at ff_cold).

Table 18. SG13G2 schematic figures, cload = 2 pF.

=======================  ======  ======  =======  =======  ========  =====================  ====================
Row                      tt      ss_hot  ff_cold  ss_cold  Limit     Worst margin, row      Against the need
=======================  ======  ======  =======  =======  ========  =====================  ====================
DC gain (dB)             90.26   83.13   93.45    91.51    >= 60     23.13 dB, ss_hot       13.13 dB over 70 dB
UGF (MHz)                34.60   25.14   45.17    38.66    >= 20     5.14 MHz, ss_hot       0.14 MHz over 25 MHz
Phase margin (deg)       65.28   68.33   61.61    66.73    >= 60     1.61 deg, ff_cold      1.61 deg over 60 deg
Noise (nV/rtHz)          5.67    7.48    4.51     4.65     <= 8      0.52 nV/rtHz, ss_hot   -
Supply current (uA)      283.1   287.9   279.7    274.3    <= 300    12.1 uA, ss_hot        -
Gain at vcm - band (dB)  88.16   70.58   90.86    89.76    >= 60     10.58 dB, ss_hot       0.58 dB over 70 dB
Gain at vcm + band (dB)  91.59   70.62   95.62    92.17    >= 60     10.62 dB, ss_hot       0.62 dB over 70 dB
Lower folding node (V)   0.256   0.344   0.202    0.206    -         -                      -
vcm (V)                  0.620   0.585   0.655    0.585    -         -                      -
=======================  ======  ======  =======  =======  ========  =====================  ====================

Every row holds at every corner on the schematic. The phase margin at ff_cold and the unity-gain frequency at ss_hot pull against each other through CC, as on SKY130, and keep 1.61 deg and 0.14 MHz over what the front end needs. Extraction took 2.4 deg and 1.0 MHz on SKY130 (Table 11), so the SG13G2 layout will need its folding nodes drawn as tightly. Probes of the schematic at commit 3e28f24, run with the testbenches' decks on edited netlists and not committed, found no cheap margin: M7, M8 at L = 0.3 um give 63.4 deg at ff_cold but 7.80 nV/rtHz at ss_hot, M5, M6 at 0.3 um give 62.4 deg and 79.8 dB, and the PMOS cascodes' length and width move the margin by 0.3 deg or less. The sizing's table noise, 5.22 nV/rtHz at tt and 6.78 nV/rtHz at ss_hot, reads 8 % and 9 % below .noise, because the tables leave out the boost amplifiers, whose input noise reaches the folding nodes through the sinks' and the pair's output conductance. tests/test_sizing_sg13g2.py runs the noise testbench with ``signoff sim --schematic`` and holds the prediction within 20 % of .noise, below it. Plain Eq. 5 reads 3.70 and 4.79 nV/rtHz, 0.65 and 0.64 of .noise.

9.7 Design steps
~~~~~~~~~~~~~~~~

Table 19 gives each step of the SG13G2 design with the rows at their worst corner: gain, unity-gain frequency and noise at ss_hot, phase margin at ff_cold, and the largest supply current of the four corners. Steps D1 to D11 ran testbench decks in ngspice on netlists written for each step, with ideal sources for vfr and vbr up to D6 and ideal capacitors up to D11, and were not committed. D12 is the first schematic (commit 3e1cfbb). D13 is the sizing's schematic before its capacitors changed, run in a copy of the project and not committed. D14 to D16 went through ``make sizing KIT=sg13g2``, ``make netlists``, ``signoff run signoff/csa_sg13g2.toml`` and ``make study KIT=sg13g2``. The last column gives the worst settling error of the study's closed-loop step where it was run.

Table 19. SG13G2 design steps. Gain and UGF at ss_hot (dB, MHz), phase margin at ff_cold (deg), noise at ss_hot (nV/rtHz), largest supply (uA), settling error 290 ns after the step (%).

====  ==================================================================  ====  ====  ====  =====  ======  ======
Step  Change                                                              Gain  UGF   PM    Noise  Supply  Settle
====  ==================================================================  ====  ====  ====  =====  ======  ======
D1    plain cascodes, half the widths of architecture Table 6 but sinks   50.6  24.0  55.4  -      268.6   -
D2    five-transistor boosts of M5, M6 at 2 uA, Table 6 widths            73.6  37.6  -     8.03   272.0   -
D3    D2 with 0.3 pF at each boost output, mirror L = 0.5 um, CC 6 pF     73.3  27    -     8.10   -       -
D4    tail and references at L = 4 um in whole units, trimmed             61.7  26.9  59.8  8.40   288.4   -
D5    D4 with the pair at 960 um, L = 0.5 um, CC 7.5 pF, 0.6 pF boosts    63.1  28.4  53.9  6.99   288.4   -
D6    D5 with current-mirror boosts of M9, M10                            63.9  28.3  53.9  7.08   291.6   -
D7    D6 with vfr and vbr from self-cascodes                              63.6  28.5  49    7.04   289     -
D8    D7 with the boost inputs' wells on vdd                              76.0  29.0  49    7.07   289     -
D9    D8 with M5, M6 60 um wide                                           84.7  29.3  49    7.08   289     -
D10   D9 with 1.2 pF and 0.8 pF boost capacitors, pair 720 um, CC 8.5 pF  82.5  25.4  60.2  7.53   289.3   -
D11   D10 with the cascode MB8 of the tail reference                      83.1  25.5  67.5  7.40   289.4   -
D12   D11 with 5 uA reference units and MIM capacitors, CC 7.5 pF         83.6  25.7  62.4  7.31   277.2   0.85
D13   sized and trimmed, pair at L = 0.8 um                               83.2  26.0  62.5  7.35   287.9   0.72
D14   CB5, CB6 0.40 pF, CC 7.66 pF (8a0ade4)                              83.2  25.2  61.7  7.44   287.9   0.09
D15   CB9, CB10 0.11 pF (bd7e8d7)                                         83.2  25.1  61.6  -      287.9   0.08
D16   vcm at the middle of the 60 dB range (3e28f24)                      83.1  25.1  61.6  7.48   287.9   0.08
====  ==================================================================  ====  ====  ====  =====  ======  ======

Without capacitors at their outputs the boost loops left 23 deg of phase margin at tt (D2). In D2 and D3 the cascode branches were starved at ff_cold (M6 carried well under 1 uA in D2), because the tail reference MB1 saw 0.4 V more drain voltage than the reference diode there and the tail ran 5 % to 9 % high, so no phase margin is given for them. Whole units at L = 4 um and the trim brought the branches to 16 uA at ff_cold (D4), and the cascode MB8 to 19 uA to 22 uA at every corner (D11), which raised the phase margin at ff_cold by 7 deg. With whole units before the trim, and again in D5, the operating point at ff_cold settled on a false solution with inn driven to hundreds of kV, which the limited servo of the testbenches removed (from D5 on). In D7 the boost output device MS6 sat 83 mV in triode at ss_hot and held the gain there. With the wells on vdd (D8) it sat 29 mV in triode, and a wider M6 (D9) left it 26 mV of headroom and 84.7 dB of gain. D2 to D4 show the pair's flicker noise at 480 um, and D5 to D10 trade it against the phase margin at ff_cold, where a wider pair adds capacitance at the folding nodes and its gm rises most. D12 and D13 left a settling tail, because the boosts' unity-gain frequencies (2.3 MHz and 1.6 MHz at tt) lay below beta f_u, and D14 and D15 make the boosts faster for 0.9 deg of phase margin at ff_cold.
