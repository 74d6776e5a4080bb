.. ----------------------------------------------------------------------
.. fcota.rst    folded-cascode amplifier datasheet, SKY130
.. ----------------------------------------------------------------------

Folded-cascode amplifier (fcota), SKY130
========================================

1 Circuit
---------

fcota is a single-ended folded cascode with a PMOS input pair. The tail M0 feeds the pair M1 and M2, whose n-well is tied to their common source (net tail). The sinks M3 and M4 take the pair's current and the cascode current, the NMOS cascodes M5 and M6 carry the difference up, and the wide-swing PMOS mirror M7 to M10 turns it into the output. The compensation capacitor CC, ten MIM units from out to vss, sets the unity-gain frequency. The schematic is xschem/sky130/fcota.sch. zamtile/blocks/fcota.py holds its topology, and ``make sizing`` (zamtile/design/sizing.py) writes every device size into it, so the sizing and the schematic cannot drift (tests/test_fcota.py sizes it again and compares).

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

The bias network holds no resistor. The 10 uA at ibias flows into the diode MB0, whose gate drives the sinks M3 and M4 (13 fingers of MB0's width at L = 8 um, so 130 uA each) and the two 5 uA branches MB1 and MB6. MB1 pulls the current of the PMOS diode MB2, which sets the tail through M0 and the vcn branch through MB4. The vcn diode MB3 runs at 2.5 times the sinks' current density at their length, so its overdrive tracks theirs over the corners, and the folding nodes sit from 0.33 V to 0.56 V (Table 9). The vcp diode MB5 is pulled by MB6 and sets the gates of the PMOS cascodes.

2 Sizing
--------

zamtile/design/sizing.py sizes the amplifier from the device tables that ``make tables`` makes once (zamtile/design/sweeps.py: nfet_01v8 and pfet_01v8 at tt and ss_hot, eleven lengths from 0.15 um to 8 um, drain voltages of 0.3 V and 0.6 V in magnitude, drain noise at 1 MHz with flicker). It proceeds in three steps.

1. The tail current is the smallest step (200 uA to 280 uA in 20 uA steps) whose input noise at the worst of tt and ss_hot meets 7 nV/rtHz within 300 uA, bias included. The noise is the drain noise of the pair, the sinks and the mirror from the tables, referred to the input through the pair's gm. It picks 220 uA, so 110 uA a side, and each sink carries 130 uA (the pair's current and a 20 uA cascode branch).
2. The devices of Table 2 get their widths from their gm/Id at tt, the finger width rounded to 0.5 um. The sinks and the bias branches mirror the reference diode MB0 at its length, and the pair is sixteen units of the primitive case pair_input. A step of 20 uA in the tail moves each sink by one 10 uA finger.
3. MB2 and MB4 start at the tail's width ratio and are trimmed in ngspice at tt until M0 carries 220 uA within 0.5 %. The plain ratio leaves the tail 10 % short, because the diode MB2 sits at Vds = Vgs, about 1.1 V, and M0 at about 0.5 V.

The gm/Id targets are those at which the sizing meets every amplifier row at the four corners in signoff, and CC is set against the unity-gain frequency at ss_hot and the phase margin at ff_cold. Table 2 gives the rule of each device.

Table 2. Sizing rules.

==========  ==========================  ==================================================
Device      Rule                        Figure
==========  ==========================  ==================================================
M0          gm/Id at tt, 220 uA         13.05 /V, L = 1 um, 8 instances of 4 fingers
M1, M2      unit of pair_input          16 instances of 2 fingers of 15 um, L = 0.5 um
M3, M4      mirror of MB0               13 fingers of MB0 (130 uA)
M5, M6      gm/Id at tt, 20 uA          19.0 /V, L = 1 um, 6 fingers
M7, M8      gm/Id at tt, 20 uA          12.75 /V, L = 1 um, 3 fingers
M9, M10     gm/Id at tt, 20 uA          13.75 /V, L = 1 um, 8 fingers
MB0         gm/Id at tt, 10 uA          5.15 /V, L = 8 um
MB1, MB6    mirror of MB0               half of MB0 (5 uA)
MB2, MB4    trimmed in ngspice          M0 carries 220 uA at tt within 0.5 %
MB3         mirror of MB0               a fifth of MB0, 2.5 times the sinks' density
MB5         gm/Id at tt, 5 uA           3.45 /V, L = 3 um
CC          set at four corners         10 MIM units of 19 um by 19 um, 7.36 pF
==========  ==========================  ==================================================

The SKY130 models take at most 100 um of width in one instance, so M0 and the pair are repeated instances of one unit, never one instance with m=. Table 3 gives the sizes that ``make sizing`` writes, from ``python -m zamtile.design.sizing build/tables/sky130 --write xschem/sky130/fcota.sch`` at commit 6ffe50a. The trim took three ngspice rounds (9.82 um: 197.8 uA, 8.83 um: 218.2 uA, 8.76 um: 219.8 uA).

Table 3. Devices.

=========  ====  =========  ======  ========  =========  ================================
Device     Type  W (um)     L (um)  Fingers   Instances  Role
=========  ====  =========  ======  ========  =========  ================================
M0         pmos  54         1       4         8          tail, 432 um in all
M1, M2     pmos  30         0.5     2         16         input pair, 480 um each
M3, M4     nmos  65         8       13        1          sinks
M5, M6     nmos  36         1       6         1          NMOS cascodes
M7, M8     pmos  36         1       3         1          mirror
M9, M10    pmos  48         1       8         1          PMOS cascodes
CC         MIM   19 x 19    -       -         10         7.36 pF nominal
MB0        nmos  5          8       1         1          reference diode
MB1, MB6   nmos  2.5        8       1         1          bias branches
MB2, MB4   pmos  8.76       1       1         1          tail reference and vcn source
MB3        nmos  1          8       1         1          vcn diode
MB5        pmos  1.5        3       1         1          vcp diode
=========  ====  =========  ======  ========  =========  ================================

CC is larger than the 4.5 pF of architecture Table 6, because the MIM capacitance moves by 11.5 % with the cap corner. Low capacitance at ff_cold costs phase margin and high capacitance at ss_hot costs unity-gain frequency, and 7.36 pF meets both rows. The caparray case caparray_cc still holds the 4.5 pF of Table 6 and must grow to 19 um units when the layout of fcota is drawn. The cascodes run at L = 1 um, and the mirror too, not at the 1.5 um of the architecture. With MB5 at 0.5 um, the cascodes at L = 1.2 um gave 61.5 deg of phase margin at ff_cold and at L = 1 um 63.2 deg, with 75.9 dB at ss_hot in both (``signoff run --only spec`` on edited netlists, not committed).

Table 4 gives the sizing's noise figures, from ``python -m zamtile.design.sizing build/tables/sky130`` and tests/test_sizing.py, against the .noise of the whole schematic in Table 9.

Table 4. Sizing figures at the schematic's currents (tail 220 uA, sinks 130 uA).

======  ======  =========  =====  ==========  ==========================
Corner  Device  gm (mS)    gm/Id  Vdsat (mV)  Role
======  ======  =========  =====  ==========  ==========================
tt      M1      1.830      16.6   76          input device, 110 uA
tt      M3      0.668      5.1    317         sink, 130 uA
tt      M7      0.255      12.8   130         mirror, 20 uA
ss_hot  M1      1.572      14.3   93          input device
ss_hot  M3      0.505      3.9    419         sink
ss_hot  M7      0.209      10.5   155         mirror
======  ======  =========  =====  ==========  ==========================

The tables predict 5.71 nV/rtHz at tt and 6.98 nV/rtHz at ss_hot, 0.9 % above and 2.2 % below .noise of the whole schematic (5.65 and 7.13 nV/rtHz). Plain Eq. 5 of "High resolution interface circuit for closed-loop accelerometer" reads 4.26 and 5.21 nV/rtHz at the same points, 0.754 and 0.730 of .noise, because it has no flicker term and takes the channel noise at 2/3. The gm of the input device from the tables (1.830 mS at tt) agrees with an ngspice sweep of sixteen drawn units at 110 uA (1.831 mS) to 0.1 %. One pair device of 480 um at 110 uA reads 3.42 nV/rtHz at ss_hot in the tables, as in "Design review of the first release", Section 2, Table 2 (3.4 nV/rtHz).

3 Operating point
-----------------

Table 5 gives every device at tt and ss_hot from an ngspice operating point of the schematic with the ac testbench's bias (out held at vcm, inp at vref), from ``make study`` (zamtile/design/study.py) at commit 6ffe50a, when vcm was still vdd/2. Currents and gm are those of all instances of a device. The study runs the kit's model library, and signoff the kit's combined models, so the supply current differs by 0.2 % at tt and 0.3 % at ss_hot from the op testbench (Table 9).

Table 5. Operating point, tt (1.8 V, 27 C) and ss_hot (1.62 V, 125 C).

======  =======  =====  ==========  ========  =======  =====  ==========  ========
Device  tt                                    ss_hot
------  ------------------------------------  ------------------------------------
\       I (uA)   gm/Id  Vdsat (mV)  Vds (mV)  I (uA)   gm/Id  Vdsat (mV)  Vds (mV)
======  =======  =====  ==========  ========  =======  =====  ==========  ========
M0      219.8    13.05  123         524       222.2    10.62  149         494
M1      109.9    16.66  75          836       111.0    13.92  92          568
M2      109.9    16.66  75          834       111.2    13.92  92          546
M3      128.4    5.12   316         441       128.8    3.89   417         558
M4      128.4    5.12   316         442       128.9    3.90   417         580
M5      18.5     19.84  79          244       17.8     12.24  118         61
M6      18.5     19.88  79          458       17.8     16.17  104         230
M7      18.5     12.96  124         338       17.8     10.70  147         350
M8      18.5     12.96  124         337       17.8     10.70  147         349
M9      18.5     14.29  115         777       17.8     11.73  137         651
M10     18.5     14.26  115         563       17.8     11.70  138         461
MB0     10.0     5.15   316         898       10.0     3.92   417         945
MB1     4.7      5.23   309         686       4.7      3.96   408         616
MB2     4.7      12.94  125         1114      4.7      10.55  151         1004
MB3     4.6      3.08   508         1155      4.6      2.28   671         1290
MB4     4.6      12.95  125         645       4.6      10.53  151         330
MB5     4.5      3.70   447         1506      3.4      3.43   472         1411
MB6     4.5      4.80   309         294       3.4      2.77   408         209
======  =======  =====  ==========  ========  =======  =====  ==========  ========

Table 6 gives Vds - Vdsat of every device in the signal path at each corner, from the same run. Two devices leave saturation. M5, the cascode on the mirror's input side, sits at -57 mV at ss_hot and -70 mV at ss_cold, because its drain is the mirror's gate node, vdd less the source-gate voltage of M7, which at 1.62 V lies below the folding node plus the Vdsat of M5. The output side (M6, M10) keeps its headroom, so the gain holds at both corners (Table 9). A low-threshold PMOS mirror or a lower folding node would cure it, and neither is drawn in this release. MB6 runs in triode at ss_hot (Vds 209 mV against a Vdsat of 408 mV), so the vcp branch there carries 3.4 uA instead of 5 uA, and it sits 15 mV under its Vdsat at tt (4.5 uA).

Table 6. Vds - Vdsat in the signal path (mV).

======  ======  ======  =======  =======
Device  tt      ss_hot  ff_cold  ss_cold
======  ======  ======  =======  =======
M0      400     345     500      83
M1      761     476     968      1044
M2      760     454     967      1003
M3      125     141     104      73
M4      126     162     105      114
M5      165     -57     385      -70
M6      379     126     579      376
M7      213     203     182      95
M8      213     202     181      94
M9      662     514     802      941
M10     447     323     607      483
======  ======  ======  =======  =======

4 Output range and rest level
-----------------------------

The output range is the span of out around vcm over which the open-loop gain at 10 Hz holds the 70 dB of the gain row. zamtile/design/study.py sets out with the testbench's servo on a 10 mV grid from 0.1 V to vdd - 0.1 V, and a level that the servo cannot reach within 1 mV counts as outside. The edges are the last levels of the grid that hold 70 dB, so a margin read from them can be up to 10 mV low.

In the front end the sense step moves out from vcm by Vs x 0.2 pF / CF, up or down with the sign of CS1 - CS2. With Vs = vdd - 0.6 V, CF = 1 pF and 50 mV kept for the offset, the range must hold vcm plus and minus the band at every corner, on the extracted layout too ("Design review of the first release", DR-13).

.. code-block:: text

   band = (vdd - 0.6 V) x 0.2 + 0.05 V

The band is 0.254 V at 1.62 V, 0.290 V at 1.8 V and 0.326 V at 1.98 V. Because signoff sets vdd at each corner and the range moves with the supply, the rest level is a line in vdd.

.. code-block:: text

   vcm = vcm_base + vcm_slope x vdd = 0.588 V + 0.236 x vdd

The line passes through the middle of the range that the corners share at the lowest supply (ss_hot and ss_cold at 1.62 V, where the range is narrowest) and at the highest supply (ff_cold at 1.98 V). vcm is therefore 0.970 V at 1.62 V, 1.013 V at 1.8 V and 1.055 V at 1.98 V. The two constants and the band are ``.param`` lines of xschem/sky130/levels.spice, which every testbench includes, so a single definition serves them all. signoff copies the included file into the deck of each run. This was tried with ``signoff sim`` at tt and ss_hot on a deck that printed v(cm), and a deck that names a missing file is refused with an error. The study includes the same file, reads vcm and the band back from ngspice, and fails if that band differs from the formula above by more than 0.1 mV. After every run it prints the constants of the line through its new ranges, and a design change that moves the range sets the two constants from that line.

Table 7 gives the range against the band at each corner, from ``make study`` at commit 02dd74b. A margin is the distance from an end of the band to the edge of the range beyond it, positive where the range holds the band.

Table 7. Output range for 70 dB of gain against the band.

=======  =======  =======  ========  ==========  =======  ================  ========  ===============  ================  ======
Corner   vdd (V)  Low (V)  High (V)  Middle (V)  vcm (V)  Gain at vcm (dB)  Band (V)  Low margin (mV)  High margin (mV)  Result
=======  =======  =======  ========  ==========  =======  ================  ========  ===============  ================  ======
tt       1.80     0.60     1.38      0.990       1.013    84.5              0.290     123              77                pass
ss_hot   1.62     0.78     1.16      0.970       0.970    80.1              0.254     -64              -64               fail
ff_cold  1.98     0.49     1.62      1.055       1.055    85.4              0.326     239              239               pass
ss_cold  1.62     0.51     1.28      0.895       0.970    84.1              0.254     206              56                pass
=======  =======  =======  ========  ==========  =======  ================  ========  ===============  ================  ======

The schematic misses the band at ss_hot. Its range there is 0.38 V wide against the 0.51 V that the band needs, so even with vcm at its middle the range falls 64 mV short at each end. The floor follows the folding node, which the sinks' Vdsat sets (429 mV at ss_hot in the same run, where the sinks run at gm/Id = 3.8 for low noise), plus the Vdsat of M6, so the folding nodes must come down. The swing rows of Section 6 hold the amplifier to the band in signoff, and stay in signoff/pending until they are met. Architecture Section 5.3 estimated 0.55 V to vdd - 0.4 V.

tests/test_study.py compares the study with the testbenches at tt. The gain at vcm reads 84.5 dB in the study and 83.9 dB in the ac testbench. The swing testbench holds out within 1 mV of vcm - band and vcm + band, and reads 79.9 dB and 81.3 dB there, against 80.2 dB and 81.9 dB interpolated from the study, so a swapped edge or sign moves the levels by 0.58 V and fails the test. The study runs the kit's model library and signoff the combined models. They agree within 0.7 dB at tt, but on the steep low edge at ss_hot the study reads 58.5 dB at vcm - band where the swing testbench reads 61.6 dB. The swing rows in signoff, not Table 7, decide whether the band is held.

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

6 Schematic-level figures
-------------------------

Table 9 gives each row at each corner of signoff/csa_sky130.toml, from ``signoff run signoff/csa_sky130.toml --only spec`` at commit 02dd74b (build/signoff/csa_sky130/spec/values.csv, and vfold_v from the ac runs' logs). Every locked row is met at every corner on the schematic. The swing rows (swing_low and swing_high, the project's own, at least 70 dB into 2 pF) miss at ss_hot, as Table 7 predicts. Every row stays in ``signoff/pending`` until fcota has a layout, because the specification holds the extracted layout to it, and the swing rows until they are met.

Table 9. Figures of the schematic, cload = 2 pF.

========================  =======  =======  =======  =======  =======  ===================
Row                       tt       ss_hot   ff_cold  ss_cold  Limit    Worst margin
========================  =======  =======  =======  =======  =======  ===================
DC gain (dB)              83.9     79.8     84.6     83.0     >= 70    9.8 dB, ss_hot
UGF (MHz)                 29.3     21.4     39.5     30.6     >= 20    1.4 MHz, ss_hot
Phase margin (deg)        69.6     71.7     64.6     70.6     >= 60    4.6 deg, ff_cold
Noise (nV/rtHz)           5.64     7.15     4.50     4.70     <= 8     0.85 nV, ss_hot
Supply current (uA)       286.9    288.4    283.9    294.1    <= 300   5.9 uA, ss_cold
Lower folding node (V)    0.45     0.56     0.36     0.33     >= 0.3   0.03 V, ss_cold
Gain at vcm - band (dB)   79.9     61.6     82.5     81.4     >= 70    -8.4 dB, ss_hot
Gain at vcm + band (dB)   81.3     61.5     85.1     77.9     >= 70    -8.5 dB, ss_hot
========================  =======  =======  =======  =======  =======  ===================

The levels that the swing testbench held are 0.723 V and 1.303 V at tt, 0.716 V and 1.224 V at ss_hot and ss_cold, and 0.729 V and 1.381 V at ff_cold, each within 1 uV of the level asked. The unity-gain frequency and the phase margin pull against each other through CC, and both margins are small. Extraction adds capacitance at the folding nodes and the mirror gate, which lowers the phase margin, so the layout will need the folding nodes kept small (shared drains in the pair). More cascode current would raise the folding-node pole, but the next step of the sizing (30 uA a branch) would exceed the current row.
