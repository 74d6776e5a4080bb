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

The bias network holds no resistor. The 10 uA at ibias flows into the diode MB0, whose gate drives the sinks M3 and M4 (13 fingers of MB0's width at L = 8 um, so 130 uA each) and the two 5 uA branches MB1 and MB6. MB1 pulls the current of the PMOS diode MB2, which sets the tail through M0 and the vcn branch through MB4. The vcn diode MB3 runs at 2.5 times the sinks' current density at their length, so its overdrive tracks theirs over the corners, and the folding nodes sit from 0.33 V to 0.55 V (Table 7). The vcp diode MB5 is pulled by MB6 and sets the gates of the PMOS cascodes.

2 Sizing
--------

zamtile/design/sizing.py sizes the amplifier from the device tables that ``make tables`` makes once (zamtile/design/sweeps.py: nfet_01v8 and pfet_01v8 at tt and ss_hot, ten lengths from 0.15 um to 8 um, drain voltages of 0.3 V and 0.6 V in magnitude, drain noise at 1 MHz with flicker). It proceeds in three steps.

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

Table 5 gives every device at tt and ss_hot from an ngspice operating point of the schematic with the ac testbench's bias (out held at vcm, inp at vref), from ``make study`` (zamtile/design/study.py) at commit 6ffe50a. Currents and gm are those of all instances of a device. The study runs the kit's model library, and signoff the kit's combined models, so the supply current differs by 0.2 % at tt and 0.3 % at ss_hot from the op testbench (Table 9).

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

4 Output range
--------------

The output range is the span of out around vcm over which the open-loop gain at 10 Hz holds the 70 dB of the gain row. zamtile/design/study.py sets out with the testbench's servo on a 10 mV grid from 0.1 V to vdd - 0.1 V, and a level that the servo cannot reach within 1 mV counts as outside. Table 7 gives the range at each corner from ``make study`` at commit 6ffe50a, with the folding node from the ac testbench (signoff run at the same commit). tests/test_study.py compares the gain at vcm with the ac testbench at tt (83.0 dB against 82.8 dB).

Table 7. Output range for 70 dB of gain.

=======  ========  =========  ========  ================  ===============
Corner   Low (V)   High (V)   vcm (V)   Gain at vcm (dB)  Folding node (V)
=======  ========  =========  ========  ================  ===============
tt       0.59      1.38       0.90      83.0              0.44
ss_hot   0.76      1.16       0.81      75.4              0.55
ff_cold  0.48      1.63       0.99      83.6              0.35
ss_cold  0.49      1.29       0.81      83.5              0.33
=======  ========  =========  ========  ================  ===============

The floor follows the folding node, which the sinks' Vdsat sets (417 mV at ss_hot, where the sinks run at gm/Id = 3.9 for low noise), plus the Vdsat of M6. At ss_hot the range is 0.40 V wide and vcm lies 50 mV above its floor, so the front end must keep the output swing at that corner within about +0.35 V and -0.05 V of vcm, or the gain falls below 70 dB. Architecture Section 5.3 estimated 0.55 V to vdd - 0.4 V.

5 Testbenches
-------------

The testbenches are xschem schematics (xschem/sky130/ac.sch, noise.sch and op.sch) that ``make netlists`` turns into ngspice decks under build/xschem/sky130, each with its control script in a code block. In each, inp sits at vref = 0.30 V, and a servo (a transconductor into 1 F with 1 TOhm, driving inn through a unity-gain source) holds out at vcm = vdd/2 at DC, and its loop gain at 10 Hz is below 0.001. The reference current comes from vdd, so the supply current includes it. The servo, the load and the sources are elements of the testbenches only. Table 8 lists what each prints.

Table 8. Testbench figures.

========  =========================================  ==========================================
Bench     Figure                                     Measured as
========  =========================================  ==========================================
ac        gain_db                                    gain at 10 Hz into cload
ac        ugf_mhz, pm_deg                            where the gain crosses 0 dB, continuous phase
ac        vfold_v                                    lower of the two folding nodes at the operating point
noise     vn_1mhz                                    input-referred noise at 1 MHz, nV/rtHz
op        idd_ua                                     current from the vdd source, uA
========  =========================================  ==========================================

6 Schematic-level figures
-------------------------

Table 9 gives each row at each corner of signoff/csa_sky130.toml, from ``signoff run signoff/csa_sky130.toml`` at commit 6ffe50a (build/signoff/csa_sky130/spec/values.csv, and vfold_v from the ac runs' logs). Every row is met at every corner on the schematic. The rows stay in ``signoff/pending`` until fcota has a layout, because the specification holds the extracted layout to them.

Table 9. Figures of the schematic, cload = 2 pF.

======================  =======  =======  =======  =======  =======  ===================
Row                     tt       ss_hot   ff_cold  ss_cold  Limit    Worst margin
======================  =======  =======  =======  =======  =======  ===================
DC gain (dB)            82.8     75.9     83.8     82.5     >= 70    5.9 dB, ss_hot
UGF (MHz)               28.9     21.3     38.9     29.9     >= 20    1.3 MHz, ss_hot
Phase margin (deg)      68.2     70.2     63.0     69.7     >= 60    3.0 deg, ff_cold
Noise (nV/rtHz)         5.65     7.13     4.52     4.74     <= 8     0.87 nV, ss_hot
Supply current (uA)     280.4    281.2    278.3    278.3    <= 300   18.8 uA, ss_hot
Lower folding node (V)  0.44     0.55     0.35     0.33     >= 0.3   0.03 V, ss_cold
======================  =======  =======  =======  =======  =======  ===================

The unity-gain frequency and the phase margin pull against each other through CC, and both margins are small. Extraction adds capacitance at the folding nodes and the mirror gate, which lowers the phase margin, so the layout will need the folding nodes kept small (shared drains in the pair). More cascode current would raise the folding-node pole, but the next step of the sizing (30 uA a branch) would exceed the current row.
