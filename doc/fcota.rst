.. ----------------------------------------------------------------------
.. fcota.rst    folded-cascode amplifier datasheet, SKY130
.. ----------------------------------------------------------------------

Folded-cascode amplifier (fcota), SKY130
========================================

1 Circuit
---------

fcota is a single-ended folded cascode with a PMOS input pair. The tail M0 feeds the pair M1 and M2, whose n-well is tied to their common source (net tail). The sinks M3 and M4 take the pair's current and the cascode current, the NMOS cascodes M5 and M6 carry the difference up, and the wide-swing PMOS mirror M7 to M10 turns it into the output. The compensation capacitor CC, ten MIM units from out to vss, sets the unity-gain frequency. The schematic is xschem/sky130/fcota.sch, written by ``python -m zamtile.fcota`` from the device table in zamtile/fcota.py, so the table and the schematic cannot drift (tests/test_fcota.py).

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

The bias network holds no resistor. The 10 uA at ibias flows into the diode MB0, whose gate drives the sinks M3 and M4 (13 times MB0's width at L = 8 um, so 130 uA each) and the two 5 uA branches MB1 and MB6. MB1 pulls the current of the PMOS diode MB2, which sets the tail through M0 and the vcn branch through MB4. The vcn diode MB3 runs at 2.5 times the sinks' current density at their length, so its overdrive tracks theirs over the corners, and the folding nodes sit from 0.33 V to 0.55 V (Table 5). The vcp diode MB5 is a narrow PMOS pulled by MB6, which leaves the mirror devices M7 and M8 their saturation voltage at the slow corners.

2 Sizing
--------

The first sizing starts from the budget of architecture Table 6 and was set by ngspice runs of the whole schematic at the four corners. The SKY130 models take at most 100 um of width in one instance, so M0 and the pair are repeated instances of one unit, and the pair's unit is the unit of the primitive case pair_input (15 um fingers, two a unit). Table 2 gives every device.

Table 2. Devices.

=========  ====  =========  ======  ========  =========  ================================
Device     Type  W (um)     L (um)  Fingers   Instances  Role
=========  ====  =========  ======  ========  =========  ================================
M0         pmos  54         1       4         8          tail, 432 um in all
M1, M2     pmos  30         0.5     2         16         input pair, 480 um each
M3, M4     nmos  65         8       13        1          sinks
M5, M6     nmos  36         1.2     6         1          NMOS cascodes
M7, M8     pmos  36         1       3         1          mirror
M9, M10    pmos  48         1.2     8         1          PMOS cascodes
CC         MIM   19 x 19    -       -         10         7.36 pF nominal
MB0        nmos  5          8       1         1          reference diode
MB1, MB6   nmos  2.5        8       1         1          bias branches
MB2, MB4   pmos  8.73       1       1         1          tail reference and vcn source
MB3        nmos  1          8       1         1          vcn diode
MB5        pmos  0.5        3       1         1          vcp diode
=========  ====  =========  ======  ========  =========  ================================

CC is larger than the 4.5 pF of architecture Table 6, because the MIM capacitance moves by 11.5 % with the cap corner: low capacitance at ff_cold costs phase margin and high capacitance at ss_hot costs unity-gain frequency, and 7.36 pF meets both rows. The caparray case caparray_cc still holds the 4.5 pF of Table 6 and must grow to 19 um units when the layout of fcota is drawn.

The noise sizing is zamtile/sizing.py. It reads the device tables that ``make tables`` makes once (zamtile/sweeps.py: nfet_01v8 and pfet_01v8 at tt and ss_hot, eight lengths from 0.15 um to 8 um, drain noise at 1 MHz with flicker), finds the operating points of the pair, the sinks and the mirror from their current densities, and adds their drain noise currents referred to the input. For a target of 7 nV/rtHz at ss_hot within 300 uA it picks the schematic's tail of 220 uA. It does not write the schematic yet, which zamtile/fcota.py writes from the same sizes (zamtile:sizing in ``signoff/pending``). Table 3 gives its figures, from ``python -m zamtile.sizing build/tables/sky130`` and tests/test_sizing.py, against the .noise of the whole schematic in Table 5.

Table 3. Sizing figures at the schematic's currents (tail 220 uA, sinks 130 uA).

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

The tables predict 5.71 nV/rtHz at tt and 6.98 nV/rtHz at ss_hot, 1.2 % above and 2.0 % below .noise of the whole schematic (5.64 and 7.12 nV/rtHz). Plain Eq. 5 reads 4.26 and 5.21 nV/rtHz at the same points, 0.756 and 0.732 of .noise, because it has no flicker term and takes the channel noise at 2/3. The gm of the input device from the tables (1.830 mS at tt) agrees with an ngspice sweep of sixteen drawn units at 110 uA (1.831 mS) to 0.1 %. One pair device of 480 um at 110 uA reads 3.42 nV/rtHz at ss_hot in the tables, as in "Design review of the first release", Section 2, Table 2 (3.4 nV/rtHz).

3 Testbenches
-------------

The testbenches are xschem schematics (xschem/sky130/ac.sch, noise.sch and op.sch) that ``make netlists`` turns into ngspice decks under build/xschem/sky130, each with its control script in a code block. In each, inp sits at vref = 0.30 V, and a servo (a transconductor into 1 F with 1 TOhm, driving inn through a unity-gain source) holds out at vcm = vdd/2 at DC, and its loop gain at 10 Hz is below 0.001. The reference current comes from vdd, so the supply current includes it. The servo, the load and the sources are elements of the testbenches only. Table 4 lists what each prints.

Table 4. Testbench figures.

========  =========================================  ==========================================
Bench     Figure                                     Measured as
========  =========================================  ==========================================
ac        gain_db                                    gain at 10 Hz into cload
ac        ugf_mhz, pm_deg                            where the gain crosses 0 dB, continuous phase
ac        vfold_v                                    lower of the two folding nodes at the operating point
noise     vn_1mhz                                    input-referred noise at 1 MHz, nV/rtHz
op        idd_ua                                     current from the vdd source, uA
========  =========================================  ==========================================

4 Schematic-level figures
-------------------------

Table 5 gives each row at each corner of signoff/csa_sky130.toml, from ``signoff run signoff/csa_sky130.toml`` at commit 61ca137 (build/signoff/csa_sky130/spec/values.csv). Every row is met at every corner on the schematic. The rows stay in ``signoff/pending`` until fcota has a layout, because the specification holds the extracted layout to them.

Table 5. Figures of the schematic, cload = 2 pF.

=====================  =======  =======  =======  =======  =======  ===================
Row                    tt       ss_hot   ff_cold  ss_cold  Limit    Worst margin
=====================  =======  =======  =======  =======  =======  ===================
DC gain (dB)           83.2     75.9     84.3     83.1     >= 70    5.9 dB, ss_hot
UGF (MHz)              29.0     21.3     39.0     29.9     >= 20    1.3 MHz, ss_hot
Phase margin (deg)     66.6     68.6     61.1     68.4     >= 60    1.1 deg, ff_cold
Noise (nV/rtHz)        5.64     7.12     4.51     4.74     <= 8     0.88 nV, ss_hot
Supply current (uA)    279.1    279.6    278.0    276.9    <= 300   20.4 uA, ss_hot
Lower folding node (V) 0.44     0.55     0.35     0.33     >= 0.3   0.03 V, ss_cold
=====================  =======  =======  =======  =======  =======  ===================

The unity-gain frequency and the phase margin pull against each other through CC, and both margins are small. Extraction adds capacitance at the folding nodes and the mirror gate, which lowers the phase margin, so the layout will need the folding nodes kept small (shared drains in the pair) or a little more bias current in the cascode branches, of which 20 uA of supply current is left.

The output range was not swept yet. At ss_hot the folding node at 0.55 V leaves 0.26 V across M6 at out = vcm = 0.81 V, so the output floor there lies near 0.55 V plus the saturation voltage of M6.
