.. ----------------------------------------------------------------------
.. csa.rst    charge amplifier front end datasheet, SKY130
.. ----------------------------------------------------------------------

Charge amplifier front end (csa)
================================

1 Circuit
---------

csa reads the capacitance difference of a MEMS accelerometer in four phases a cycle with correlated double sampling, following Section 2 of "High resolution interface circuit for closed-loop accelerometer". The proof mass is the middle electrode (port mass), and the front end drives the top and bottom electrodes (ports top and bot) between vsp and vsn. The amplifier fcota sits in the middle with its non-inverting input at vref. CF, ten MIM units between inn and the node cfo, integrates the sense charge, and CHa and CHs, five units each to vss, hold the output at the end of autozero and of sense. The output of the front end is vhs - vha. Every switch is a transmission gate of the switch primitive with its own inverter, driven by one active-high phase or electrode line. A switch that is closed in two or three phases is one switch a line in parallel, because the front end holds no logic.

The schematic is xschem/sky130/csa.sch. zamtile/blocks/csa.py holds its topology, switch sizes and capacitors, and ``make csa KIT=sky130`` writes the schematic from it (tests/test_csa.py writes it again and compares). Every capacitor of the front end, and the sense capacitors of its testbench, are units of sky130_fd_pr__cap_mim_m3_1 of 6.9 um by 6.9 um (100.5 fF at the typical corner), so the charge gain depends on unit counts and the cap corners move CS and CF together. Its layout places fcota whole among the switches and capacitors (Section 7), and signoff judges it in DRC, LVS and extraction and holds every front-end row on the extracted netlist.

The ports are listed in Table 1.

Table 1. Ports.

=============================  =========  =======================================
Port                           Direction  Description
=============================  =========  =======================================
vdd, vss                       supply     1.8 V (1.62 V to 1.98 V), ground
ibias                          input      10 uA reference current of fcota
vref                           input      amplifier input common mode, 0.3 V
vcm                            input      output reset level, 0.56 V + vdd/4
vsp, vsn                       input      electrode levels, vdd - 0.3 V and 0.3 V
vf                             input      force level of the mass in drive
clear, autozero, sense, drive  input      phase lines, active high
ena, enb                       input      electrode state, active high
top, bot                       output     electrode drives
mass                           inout      proof-mass electrode, the charge input
vha, vhs                       output     autozero and sense samples
=============================  =========  =======================================

Table 2 gives the switches.

Table 2. Switches.

==========  =========  ================  ======================  ======================
Switch      Role       Joins             Closed in               Line
==========  =========  ================  ======================  ======================
SR1, SR2    reset      inn, vref         clear, drive            clear, drive
SV1, SV2    vcm        cfo, vcm          clear, drive            clear, drive
SL1, SL2    loop       cfo, out          autozero, sense         autozero, sense
SHA, SHS    hold       out, vha or vhs   autozero, sense         autozero, sense
SM1 to SM3  mass       mass, inn         clear, autozero, sense  clear, autozero, sense
SF          force      mass, vf          drive                   drive
SE1, SE3    electrode  top-vsp, bot-vsn  state A                 ena
SE2, SE4    electrode  top-vsn, bot-vsp  state B                 enb
==========  =========  ================  ======================  ======================

2 Phases
--------

A cycle of 1 us holds the four phases of Table 3 with 10 ns between them. In clear, inn is held at vref and cfo at vcm, and out is free, so the amplifier never follows vref, which lies below its output floor. When autozero joins cfo to out, the loop moves out to vcm plus the offset times 1/beta, and CHa takes that level at the end of autozero. In sense the top electrode falls from vsp to vsn and the bottom one rises from vsn to vsp, so the charge Vs (CS1 - CS2) flows onto CF and out steps by Vs (CS1 - CS2)/CF (Eq. 2), which CHs takes at the end of sense. Drive holds inn and cfo as clear does and puts the mass at vf, with the electrodes at (vsp, vsn).

The electrodes change state 45 ns into clear, where no phase line changes, so the testbench drives two more lines, ena (state A, top at vsp) and enb (state B, top at vsn). With the mass at vref the electrodes then spend 355 ns in each state, each gap counted with the state before it: state B from 0 ns to 55 ns and from 410 ns to 710 ns, state A from 55 ns to 410 ns. The swap inside clear is absorbed by the reset of inn and reaches no sample.

Table 3. Lines of the cv testbench, high from start to end.

========  =====================  ============================
Line      High (ns)              Electrodes, mass
========  =====================  ============================
clear     0 to 150               state B, then A; mass to inn
autozero  160 to 400             state A; mass to inn
sense     410 to 700             state B; mass to inn
drive     710 to 990             state A; mass to vf
ena       55 to 400, 710 to 990  state A
enb       0 to 45, 410 to 700    state B
========  =====================  ============================

Every edge takes 1 ns inside the high span, except the rising edges of clear and enb, which take the last 1 ns of the cycle before (999 ns to 1000 ns), so both lines are already high when a cycle starts.

Figure 1 shows the last cycle of the cv testbench at tt for the front end with CS1 - CS2 = +0.2 pF. out is free near 1.33 V in clear and drive. At the start of autozero CHa shares its charge with out, and both settle to vcm + 2.5 mV within about 100 ns. The sense step takes out up by 240 mV, and CHs follows within about 80 ns.

.. figure:: csa_waves.png

   Figure 1. One cycle of the cv testbench at tt, front end xp. Drawn by ``python doc/waves.py build/signoff/csa_sky130.sim.cv/spec/cv/tt_cfb_1p_csense_2p_fsample_1meg doc/csa_waves.png`` from the run of ``signoff sim signoff/csa_sky130.toml cv --corner tt --schematic`` at commit 3eeff58, whose deck it runs again with the traces written out.

3 Switches
----------

On SKY130 a transmission gate of the standard devices has a dead band near mid-supply at ss_cold, where neither device conducts: a gate of 1 um each at L = 0.15 um reads 1.1 MOhm at 0.9 V in the kit's combined models, against 1.3 kOhm at vref. The output and vcm sit in that band. Sized for seven time constants there, the hold switches grow to about 20 um, and their charge, which depends on the level they open at, moved the gain by +3.1 % at tt. Sized for that charge (1 um to 4 um), they could not follow out at ss_cold, and the gain was 7.7 % to 8.5 % low. These figures come from probe decks of the front end with standard devices, which are not kept. The SKY130 switch is therefore drawn with sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8_lvt at L = 0.35 um, the least length of the low-threshold PMOS, whose gate of 1 um each peaks at 21 kOhm (0.9 V, ss_cold).

Each switch is sized at ss_cold by two rules. Every switch settles its load to seven time constants in its time, 7 R_max (C_load + C_term/2), where R_max is the highest on-resistance over the levels that it passes and C_term the gate's own terminal capacitance there (RV-2). A switch inside the loop in autozero and sense keeps its pole 1/(2 pi R_max C_behind) five times above beta f_u (DR-14). At ss_cold beta = 1/(1 + 4 + 0.7) = 0.1754 with the pair's 0.7 pF, and f_u = 32.25 MHz from the ac testbench on the schematic, so the pole must lie above 28.3 MHz. ``make switches KIT=sky130`` (zamtile/design/switches.py) runs one gate of each role at its drawn W, L and finger count over its levels and checks both rules. Table 4 gives its result at commit 3eeff58 (two workers, 154 s).

Table 4. Switch sizes and rules at ss_cold (1.62 V, -40 C).

=========  ==================  =========  ========  ============  =======  ============  ==========  =======
Role       MN, MP W/L/nf (um)  Load (pF)  R_max at  R_max (kOhm)  tau      7 tau / time  Pole (MHz)  Verdict
=========  ==================  =========  ========  ============  =======  ============  ==========  =======
reset      8/0.35/2            4.7        0.81 V    0.60          2.9 ns   20 / 95 ns    -           pass
vcm        2/0.35/1            1.0        0.905 V   10.44         10.5 ns  74 / 150 ns   -           pass
loop       4/0.35/1            1.0        0.915 V   4.83          4.9 ns   34 / 240 ns   40.2        pass
hold       0.5/0.35/1          0.5        0.90 V    45.01         22.6 ns  158 / 240 ns  -           pass
mass       8/0.35/2            4.0        0.81 V    0.60          2.4 ns   17 / 95 ns    65.9        pass
force      4/0.35/1            4.0        0.81 V    2.67          10.7 ns  75 / 280 ns   -           pass
electrode  8/0.35/1            2.1        vsp       0.75          1.6 ns   11 / 290 ns   -           pass
=========  ==================  =========  ========  ============  =======  ============  ==========  =======

The loads come from csa.ROLES: inn with both sense capacitors and the pair for the reset, CF for the vcm and loop switches, CHa or CHs for the hold switches, the two sense capacitors for the mass and force switches, and one sense capacitor for an electrode switch. The capacitance behind a loop switch is CF in series with the input node (0.82 pF), and behind a mass switch the two sense capacitors. The reset and mass switches are wider than their rules ask, because their settling at the start of clear sets the static force on the mass (Section 5). Table 5 gives R_max of each role at every corner from the same run.

Table 5. R_max (kOhm) at every corner.

=========  =====  ======  =======  =======
Role       tt     ss_hot  ff_cold  ss_cold
=========  =====  ======  =======  =======
reset      0.25   0.49    0.13     0.60
vcm        3.85   6.47    2.21     10.44
loop       1.83   3.11    1.05     4.83
hold       15.25  29.32   7.93     45.01
mass       0.25   0.49    0.13     0.60
force      1.04   2.12    0.52     2.67
electrode  0.56   0.94    0.37     0.75
=========  =====  ======  =======  =======

The switch study runs the kit's model library, and signoff the combined models. For the low-threshold gate the two differ by about 11 % at the peak at ss_cold. The charge-gain row in signoff decides.

A parasitic capacitance C_P on the mass node (the pad, its protection, the bond wire and the sensor) lowers beta to CF/(CF + CS1 + CS2 + C_P + C_in) and adds to the capacitance behind the mass switches, while the capacitance behind the loop switches changes little. The loop-pole rule is therefore worked at cpar = 0 and at cpar = 2 pF (DR-26). Table 5a gives the result of ``make switches KIT=sky130`` with the code of commit b681472 (two workers, 211 s). The capacitance behind a loop switch is now calculated from the formula, 0.825 pF, where Table 4 used 0.82 pF, so its pole reads 40.0 MHz. The loop switch binds at cpar = 0 and the mass switch at 2 pF, and both pass at both.

Table 5a. Loop-pole rule at two mass-node capacitances, ss_cold.

=====  ==========  ======  ===============  ==========  ================  ================
Role   cpar (pF)   beta    C_behind (pF)    Pole (MHz)  5 beta f_u (MHz)  Verdict
=====  ==========  ======  ===============  ==========  ================  ================
loop   0           0.1754  0.825            40.0        28.3              pass, binds
loop   2           0.1299  0.870            37.9        20.9              pass
mass   0           0.1754  4.000            65.9        28.3              pass
mass   2           0.1299  6.000            43.9        20.9              pass, binds
=====  ==========  ======  ===============  ==========  ================  ================

4 Gain budget
-------------

The charge_gain row allows 2 % against Vs (CS1 - CS2)/CF. The finite gain leaves 1/(A beta), and a one-pole loop leaves exp(-2 pi beta f_u t) of the sense step after 290 ns. zamtile/design/theory.py holds Eq. 2 and both terms, and ``python -m zamtile.design.theory build/signoff/csa_sky130/spec/values.csv`` reads them from the amplifier rows of a signoff run on the extracted fcota, at cpar = 0 and at cpar = 2 pF. Table 6 gives the result for the run ``signoff run signoff/csa_sky130.toml`` at commit f98c21f beside the measured gain error of the extracted front end from the same run.

Table 6. Finite-gain and settling terms, extracted fcota, beta = 0.1754 at cpar = 0 and 0.1299 at cpar = 2 pF, with the measured charge_gain and charge_gain_cp.

=======  =========  =========  =============  ==============  =============  ==============
Corner   Gain (dB)  f_u (MHz)  Sum, 0 pF (%)  Measured, 0 pF  Sum, 2 pF (%)  Measured, 2 pF
=======  =========  =========  =============  ==============  =============  ==============
tt       79.96      27.94      0.070          -5.39           0.211          -5.68
ss_hot   77.49      21.22      0.189          -5.18           0.761          -6.43
ff_cold  80.96      37.46      0.052          -6.10           0.083          -6.14
ss_cold  78.16      30.78      0.076          -4.77           0.163          -5.03
=======  =========  =========  =============  ==============  =============  ==============

The one-pole budget at cpar = 2 pF keeps the settling term at 0.66 % at ss_hot, while the schematic reads -1.27 % there (Table 7), about twice the budget's sum, as the probe of DR-25 found. The measured row decides. The measured figures after extraction lie 5 % to 6 % below the budget for the reasons of Section 8.

The MIM perimeter term of the architecture's budget is zero in the testbench, because CS and CF are units of one size. The switches' charge that depends on the output level moves the measured gain by about +0.2 % against the budget at tt, ff_cold and ss_cold (Table 7), mostly from the hold switches, which open at levels 0.48 V apart for the two signs.

5 Testbench
-----------

The cv testbench (xschem/sky130/cv.sch, netlisted by xschem) holds four front ends. xp has CS1 = 21 and CS2 = 19 units and xn 19 and 21, so CS1 - CS2 is +0.2 pF and -0.2 pF with csense = 2 pF in every cycle. xa and xb have 19 fixed units on each electrode and two more whose far plate testbench switches move between top and bot in every drive phase, so their step changes sign from cycle to cycle and the two are of opposite sign in each cycle (DR-20). A capacitor {cpar} from each mass node to vss stands for the sensor's parasitic (DR-18); the deck sets it to 0, and the row charge_gain_cp sets 2 pF. The deck checks that csense is 20 units and the step 2 units of cfb/10, and stops otherwise. It runs six cycles at fsample and reads the samples in the last one, 5 ns after sense ends. The supply, levels and phase lines come from xschem/sky130/phases.spice, which cv, cv_ideal and headroom include. The cv testbench prints the figures of Table 8 and the raw samples and steps, from which tests/test_cv.py works each figure out again.

Table 8. Figures of the cv and headroom testbenches.

==================  =====================================================================================================================================================
Figure              Definition
==================  =====================================================================================================================================================
gain_error_pct      slope between xp and xn, (step_pos - step_neg)/(Vs x 0.4 pF/cfb) - 1, in %
gain_error_alt_pct  the same between xa and xb in the last cycle, whose steps had the other sign one cycle before
vha_mv              vha - vcm, the larger of xp and xn
force_pct           mean of (Vtop - Vmass)^2 - (Vbot - Vmass)^2 from the start of the cycle to drive, over the whole cycle, as a share of Vs x vdd, the larger of xp and xn
vds_sink_mv         headroom testbench: least v(fold2) of xp and xn at the end of autozero and of sense (Vds of M4)
vds_cascode_mv      headroom testbench: least v(out) - v(fold2) at the same instants (Vds of M6)
==================  =====================================================================================================================================================

The Vds figures probe fcota's fold2, a net of a subcell of csa. Under a layout fault signoff probes only nets labelled in the top cell, and a failed probe voids the run, so these figures sit in the headroom testbench, which no fault runs (DR-22), and the cv testbench probes nothing inside fcota (tests/test_cv.py). Each front end's force is taken with equal gaps above and below the mass, so Vs x vdd is the force with the mass at ground in state A. tests/test_cv.py compares the constant and the alternating steps with Eq. 2 within 2 % at tt, a small deck of the same MIM units around a 120 dB ideal amplifier with Eq. 2 within 0.1 % (a second simulation), vds_sink_mv with the ac testbench's folding node within 5 %, and the gain errors and vha_mv with the raw samples, so a factor of 2, a swapped sign or a swapped sense fails.

The cv_ideal testbench is the same with ideal sense capacitors of csense +- 0.1 pF. Its gain error is the absolute one, with the MIM density of CF, and is no row. ``signoff sim signoff/csa_sky130.toml cv_ideal --schematic --at cfb=1p --at csense=2p --at fsample=1meg`` at commit 63a3dde reads +0.75 % at tt, -12.18 % at ss_hot, +16.38 % at ff_cold and -11.87 % at ss_cold, as the kit's cap corners move CF by about 11.5 % and its edge term.

6 Results
---------

Table 7 gives every row of the front end at every corner on the schematic and on the extracted layout side by side. The schematic figures come from ``signoff sim signoff/csa_sky130.toml cv --schematic`` and the same with ``--at cpar=2p`` at commit b47bb2f, the extracted ones from ``signoff run signoff/csa_sky130.toml`` at commit f98c21f (build/signoff/csa_sky130/spec/values.csv and the runs' logs). The extracted netlist holds csa's own wiring and fcota's inside it.

Table 7. Front-end rows, schematic and extracted, csense = 2 pF, cfb = 1 pF, fsample = 1 MHz.

===============  ========  ===============  =================  =============  =======  ===============
Row              Limit     Netlist          tt                 ss_hot         ff_cold  ss_cold
===============  ========  ===============  =================  =============  =======  ===============
charge_gain      +-2 %     schematic        +0.145             -0.210         +0.225   +0.132
charge_gain      +-2 %     extracted        -5.392             -5.176         -6.102   -4.771
charge_gain_cp   +-2 %     schematic        -0.090             -1.265         +0.177   -0.117
charge_gain_cp   +-2 %     extracted        -5.685             -6.427         -6.135   -5.034
charge_gain_alt  +-2 %     schematic        +0.219             +0.279         +0.257   +0.190
charge_gain_alt  +-2 %     extracted        -5.327             -4.555         -6.081   -4.693
force_pct        +-1 %     schematic        0.489              0.720          0.352    0.525
force_pct        +-1 %     extracted        0.473              0.722          0.333    0.525
vha (mV)         -         extracted        +3.3               +8.9           -9.9     +3.6
===============  ========  ===============  =================  =============  =======  ===============

On the schematic every row is met, charge_gain with 1.78 % of margin at ff_cold, charge_gain_cp with 0.74 % at ss_hot, charge_gain_alt with 1.72 % at ss_hot and force_pct with 0.28 % at ss_hot. After extraction force_pct is met with 0.28 % of margin at ss_hot, and the three charge-gain rows are missed by 2.8 % to 4.4 % at every corner, so they stand in ``signoff/pending``. Section 8 traces the loss. The static force comes from the mass settling from vf to vref at the start of clear, while the electrodes are in state B, and from the sense step, which moves the mass by Vs (CS1 - CS2)/(CS1 + CS2) until the loop settles, so the front end with CS1 < CS2 reads the larger figure. With the reset and mass switches at 4 um the figure was 1.32 % at ss_hot (``signoff sim signoff/csa_sky130.toml cv --schematic`` at commit ea09906), and at 16 um it is 0.72 %. The figure also moves with the timing of the rising edges of clear and enb. In the testbench both edges take the last nanosecond of the cycle before (Table 3), so the mass begins to settle from vf before the window of the figure opens. With those edges inside the high spans the figure reads a larger static force than Table 7 gives.

Table 9 sets the least Vds of M4 and M6 on the schematic beside the study's Vdsat (DR-13), from ``signoff sim signoff/csa_sky130.toml headroom --schematic`` at commit b47bb2f, which reads the same figures as the cv testbench did before the move. The Vdsat at tt and ss_hot are those of ``make study`` (fcota datasheet, Table 5). At ff_cold and ss_cold the study gives Vds - Vdsat at vcm only (fcota datasheet, Table 6), so Vdsat there is the ac testbench's folding node (0.306 V and 0.310 V) less that headroom for M4, and vcm less the folding node less that headroom for M6.

Table 9. Least Vds in the headroom testbench against Vdsat (mV), on the schematic and extracted (``signoff sim signoff/csa_sky130.toml headroom`` at commit f98c21f).

=======  ======  ================  ========  ======  ================  ========
Corner   Vds M4  Vds M4 extracted  Vdsat M4  Vds M6  Vds M6 extracted  Vdsat M6
=======  ======  ================  ========  ======  ================  ========
tt       372     372               287       401     415               68
ss_hot   466     465               376       303     314               89
ff_cold  305     305               211       470     486               63
ss_cold  314     313               226       451     461               67
=======  ======  ================  ========  ======  ================  ========

The sinks keep 85 mV to 94 mV, the same as at vcm, because the folding node does not move with out. M6 keeps at least 214 mV at ss_hot, where out falls to 0.77 V at the end of sense in the front end with the negative step. After extraction the sense step is about 5 % smaller, so M6 keeps 11 mV to 16 mV more, and the sinks keep the same.

7 Layout
--------

zamtile/blocks/csa.py draws csa from the netlist that xschem makes of xschem/sky130/csa.sch, and ``make build`` writes build/sky130/csa.gds with its netlist and intent record. fcota is drawn from its own netlist and placed whole as one instance, with its ports on its labelled shapes and its intent record nested in csa's, so ``zamtile check`` judges every group of fcota inside csa (rows x1/pair, x1/sinks and so on) against fcota's own rings and dummies. tests/test_csa_layout.py compares every device of the layout with the netlists of csa and fcota, and signoff judges csa in DRC, LVS and extraction.

fcota lies at the bottom. Above it runs a bus of eleven metal 4 trunks 1.5 um apart, and above the bus one row holds, from left to right, the vcm and loop switches, CF, the mass, reset and force switches, the electrode switches, the hold switches and CHa and CHs. Each switch and array reaches the bus on metal 3 risers. CF is placed so that its top-plate riser lies over fcota's inn pin at the input pair, and inn runs straight up from the pair to the lowest trunk of the bus, so no other trunk lies between the amplifier and CF. The mass and reset switches, which also join inn, stand next to CF. The phase and electrode lines (clear, autozero, sense, drive, ena, enb, top, bot, vsp, vsn) run in a second bus above the row, on the side away from inn, and no shape of theirs crosses inn (tests/test_csa_layout.py). In the lower bus the held samples vha and vhs each lie between two lines at a fixed level (vcm, vss, vf), and CHa and CHs are arrays of their own, because in one interleaved array the wiring between their plates coupled the two samples by 20 fF and moved the alternating gain by 7 %. Every port and the nodes inn, cfo and out are labelled in the top cell.

Figure 2 is rendered from build/sky130/csa.gds by ``python doc/picture.py build/sky130/csa.gds doc/csa.png`` at commit f98c21f.

.. figure:: csa.png

   Figure 2. Layout of csa on SKY130: fcota at the bottom with CC on its left, the lower bus, the row of switches and capacitors, and the bus of phase and electrode lines at the top.

Table 10 gives the area of each part from the bounding boxes of the build at commit f98c21f. The parts take 64500 um2 of the block's 123340 um2 (503.8 um by 244.8 um), and signoff reports csa.area_um2 = 123340.

Table 10. Areas of the parts of csa.

================================  =====  ==================  ==========
Part                              Count  Size (um)           Area (um2)
================================  =====  ==================  ==========
fcota                             1      317.9 x 137.4       43681
CF (10 units and a dummy ring)    1      71.7 x 45.6         3266
CHa, CHs (5 units and a ring)     2      69.7 x 33.4         2327 each
reset and mass switches           5      15.2 x 67.4         1024 each
electrode switches                4      13.3 x 67.4         895 each
loop and force switches           3      13.3 x 51.4         683 each
vcm switches                      2      13.3 x 43.4         576 each
hold switches                     2      13.3 x 37.4         497 each
csa                               1      503.8 x 244.8       123340
================================  =====  ==================  ==========

inn runs about 350 um on metal 3 and metal 4, because it joins fcota, CF and five switches, while vha joins one switch and its array in about 72 um. inn is therefore straight and kept away from every clock line, but not the shortest net of the block (a listed miss of tests/test_csa_layout.py).

8 Charge gain after extraction
------------------------------

The extracted front end reads its charge gain 4.8 % to 6.1 % low at the four corners, where the schematic reads within 0.23 %. The loss comes from capacitance between CF's two plates, which adds to CF, and from the hold switch's coupling of out into the held vha. A study of the extraction (``signoff extract`` of single units, of a 10-unit array and of variants with layers removed, run with Magic directly on the same technology file) split CF's 63.4 fF between its plates, as drawn at commit b47bb2f, into three parts:

- 45.0 fF that the extraction counts twice. Magic's sky130A.tech places the capm plane after metal 4 in its planeorder, so its metal 4 over metal 3 overlap (defaultoverlap, 84.03 aF/um2) is counted under every MIM top plate beside the MIM device, whose model already holds that area and its edge. In silicon the capm plate, tied to metal 4, lies between them. Deleting capm leaves the figure unchanged to the last digit.
- 18.4 fF of the array's own wiring: a metal 4 strip with its via3 column that the kit's generator draws at the right of each unit as the bottom plate's end contact, which the array does not need, the top and bottom plate tracks 0.5 um apart in every channel and their spines, and the bottom-plate stubs crossing the top-plate track.
- the rest in csa's routing of inn and cfo, 2.3 fF.

The caparray now leaves out the generator's strip and orders the tracks of every channel bottom plate, gnd, top plate from the row down and the spines top plate, gnd, bottom plate from the array out, so gnd lies between each capacitor's plates and no bottom stub crosses a top track (commit f98c21f). CF's plate-to-plate capacitance fell from 63.4 fF to 47.7 fF, of which 2.6 fF is the array's wiring, and with the risers of Section 7 the extracted gain error rose by 1.4 % to 1.9 % at the four corners (signoff runs at commits b47bb2f and f98c21f). fcota's CC lost 11 fF between out and vss, 0.16 %, and fcota's rows moved by less than 0.1 dB, 0.1 MHz and 0.1 deg. The hold switch couples out and vha by 4.4 fF, 3.3 fF of it inside the switch primitive, whose a and b columns run 1 um apart over its height, so vha takes about 0.9 % of the sense step with it. The risers of every switch leave the ends of its a and b tracks, which took that coupling from 5.0 fF to 4.4 fF.

The double count is the extraction's, and no drawing removes it. ``make overlap`` (zamtile/design/overlap.py, run by ``make check`` after signoff) takes it out of the charge-gain rows of the last signoff run. It measures the area of CF's top plates over its MIM in build/sky130/csa.gds, multiplies it by the technology file's 84.03 aF/um2, leaves the edge fringe in, and divides by CF at the high cap corner (the nominal 1004.6 fF plus 11.5 %), so that the figure it leaves errs low. Table 11 gives its result for the run at commit f98c21f.

Table 11. Charge-gain rows with CF's plate overlap counted once (35.7 fF), make overlap on the run at commit f98c21f.

===============  =======  =======  =======  =======
Row              tt       ss_hot   ff_cold  ss_cold
===============  =======  =======  =======  =======
charge_gain      -2.38    -2.15    -3.11    -1.74
charge_gain_cp   -2.68    -3.45    -3.14    -2.01
charge_gain_alt  -2.31    -1.51    -3.09    -1.66
===============  =======  =======  =======  =======

Counted whole (45.0 fF with the edge) and at the nominal CF, the correction would be about 1.2 % larger, which leaves charge_gain near -1.2 % at tt and between -1.4 % and -1.9 % at ff_cold, as CF there lies between its low and its nominal value. What remains is the hold switch's coupling (0.9 %) and the settling with the added capacitance at inn. The rows therefore stay open in ``signoff/pending``: the next steps are the switch primitive with a fixed-level column between a and b, or larger hold capacitors, which DR-21 asks for on noise grounds too, and CF sized for the wiring that is left. CF is not trimmed against the double count, because silicon would then read it 4 % high.

9 Mass-node capacitance
-----------------------

The sensor sits off chip, so its pad, protection, bond wire and own parasitic load the mass node. Table 12 gives the charge gain at ss_hot, the corner of the slowest settling, with cpar from 0 to 4 pF on every mass node, on the schematic from ``signoff sim signoff/csa_sky130.toml cv --schematic --corner ss_hot --at cpar=0,1p,2p,3p,4p`` at commit b47bb2f and extracted from the same command without ``--schematic`` at commit f98c21f.

Table 12. Charge gain error (%) at ss_hot against the mass-node capacitance.

=========  ====================  =====================  ====================  =====================
cpar (pF)  constant, schematic   constant, extracted    alternating, schem.   alternating, extracted
=========  ====================  =====================  ====================  =====================
0          -0.21                 -5.18                  +0.28                 -4.56
1          -0.61                 -5.67                  +0.42                 -4.40
2          -1.26                 -6.43                  +0.61                 -4.20
3          -2.18                 -7.44                  +0.83                 -3.98
4          -3.35                 -8.70                  +1.04                 -3.77
=========  ====================  =====================  ====================  =====================

On the schematic the constant step keeps 2 % up to about 2.8 pF, interpolated between 2 pF and 3 pF, so the front end tolerates 2.8 pF on the mass node at ss_hot. Extracted, no mass-node capacitance keeps 2 %, because the loss of Section 8 is there at cpar = 0. Each picofarad adds 0.4 % to 1.3 % of loss in both, so the tolerated capacitance after extraction will follow the schematic's once that loss is mended. The alternating step moves the other way as cpar grows, so the memory term that DR-20 looks for grows with C_P too. The absolute gain with ideal sense capacitors (cv_ideal, ``signoff sim signoff/csa_sky130.toml cv_ideal --at cfb=1p --at csense=2p --at fsample=1meg`` at commit f98c21f, extracted) reads -4.83 % at tt, -16.54 % at ss_hot, +9.03 % at ff_cold and -16.35 % at ss_cold, the schematic's spread with the loss of Section 8.

10 Planted fault and open items
-------------------------------

The planted fault cf_large (tests/faults/cf_large.patch, written from the committed schematic by tests/faults/cf_large.py) adds an eleventh unit to CF. signoff applies it to a copy, rebuilds with ``make build``, which draws csa's layout again with CF in one row of eleven units, and runs the charge-gain row alone after extraction. On the schematic it read -8.88 % to -9.16 % at the four corners and was caught (signoff run at commit a6ad398). On a copy at commit b47bb2f with the patch and the layout, ``signoff sim signoff/csa_sky130.toml cv --corner tt`` read -15.17 % against -7.04 % without the fault, so the fault moves the extracted row by 8.1 %. In signoff the fault cannot be shown to turn a passing row, because charge_gain fails after extraction without it, and it stands in ``signoff/pending`` with the row.

The three charge-gain rows are missed after extraction (Section 8) and stand in ``signoff/pending``. The SG13G2 front end is not built. In drive the testbench holds vf at vdd/2, where the force is zero with the electrodes at (vsp, vsn); the architecture's wording "zero force at vf = vcm" takes vcm as the electrodes' mid-level, which for the amplifier's vcm (0.56 V + vdd/4) it is not. The force study of the second review assumed vcm = vdd/2 as the amplifier's level and has not been run again.
