.. ----------------------------------------------------------------------
.. csa.rst    charge amplifier front end datasheet, SKY130
.. ----------------------------------------------------------------------

Charge amplifier front end (csa)
================================

1 Circuit
---------

csa reads the capacitance difference of a MEMS accelerometer in four phases a cycle with correlated double sampling, following Section 2 of "High resolution interface circuit for closed-loop accelerometer". The proof mass is the middle electrode (port mass), and the front end drives the top and bottom electrodes (ports top and bot) between vsp and vsn. The amplifier fcota sits in the middle with its non-inverting input at vref. CF, ten MIM units between inn and the node cfo, integrates the sense charge, and CHa and CHs, five units each to vss, hold the output at the end of autozero and of sense. The output of the front end is vhs - vha. Every switch is a transmission gate of the switch primitive with its own inverter, driven by one active-high phase or electrode line. A switch that is closed in two or three phases is one switch a line in parallel, because the front end holds no logic.

The schematic is xschem/sky130/csa.sch. zamtile/blocks/csa.py holds its topology, switch sizes and capacitors, and ``make csa KIT=sky130`` writes the schematic from it (tests/test_csa.py writes it again and compares). Every capacitor of the front end, and the sense capacitors of its testbench, are units of sky130_fd_pr__cap_mim_m3_1 of 6.9 um by 6.9 um (100.5 fF at the typical corner), so the charge gain depends on unit counts and the cap corners move CS and CF together. csa is held on its schematic, and its layout is an open item (Section 7).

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

Table 3. Lines of the cv testbench, high from start to end, with 1 ns edges inside.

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

4 Gain budget
-------------

The charge_gain row allows 2 % against Vs (CS1 - CS2)/CF. The finite gain leaves 1/(A beta), and a one-pole loop leaves exp(-2 pi beta f_u t) of the sense step after 290 ns. zamtile/design/theory.py holds Eq. 2 and both terms, and ``python -m zamtile.design.theory build/signoff/csa_sky130/spec/values.csv`` reads them from the amplifier rows of a signoff run on the extracted fcota. Table 6 gives the result for the run at commit a6ad398.

Table 6. Finite-gain and settling terms, extracted fcota, beta = 0.1754.

=======  =========  =========  ========  ============  =======
Corner   Gain (dB)  f_u (MHz)  Gain (%)  Settling (%)  Sum (%)
=======  =========  =========  ========  ============  =======
tt       79.96      27.94      0.057     0.013         0.070
ss_hot   77.49      21.20      0.076     0.114         0.190
ff_cold  80.96      37.41      0.051     0.001         0.052
ss_cold  78.16      30.78      0.070     0.005         0.076
=======  =========  =========  ========  ============  =======

The MIM perimeter term of the architecture's budget is zero in the testbench, because CS and CF are units of one size. The switches' charge that depends on the output level moves the measured gain by about +0.2 % against the budget at tt, ff_cold and ss_cold (Table 7), mostly from the hold switches, which open at levels 0.48 V apart for the two signs.

5 Testbench
-----------

The cv testbench (xschem/sky130/cv.sch, netlisted by xschem) holds two front ends, xp with CS1 = 21 and CS2 = 19 units and xn with 19 and 21, so CS1 - CS2 is +0.2 pF and -0.2 pF with csense = 2 pF. The deck checks that csense is 20 units and the step 2 units of cfb/10, and stops otherwise. It runs six cycles at fsample and reads the samples in the last one, 5 ns after sense ends. It prints the figures of Table 8, and besides them the raw samples and steps, from which tests/test_cv.py works each figure out again.

Table 8. Figures of the cv testbench.

==============  =====================================================================================================================================================
Figure          Definition
==============  =====================================================================================================================================================
gain_error_pct  slope between the two signs, (step_pos - step_neg)/(Vs x 0.4 pF/cfb) - 1, in %
vha_mv          vha - vcm, the larger of the two front ends
vds_sink_mv     least v(fold2) of both front ends at the end of autozero and of sense (Vds of M4)
vds_cascode_mv  least v(out) - v(fold2) at the same instants (Vds of M6)
force_pct       mean of (Vtop - Vmass)^2 - (Vbot - Vmass)^2 from the start of the cycle to drive, over the whole cycle, as a share of Vs x vdd, the larger of the two
==============  =====================================================================================================================================================

Each front end's force is taken with equal gaps above and below the mass, so Vs x vdd is the force with the mass at ground in state A. tests/test_cv.py compares both steps with Eq. 2 within 2 % at tt, vds_sink_mv with the ac testbench's folding node (a second simulation) within 5 %, vds_cascode_mv with vcm + vha + step_neg - v(fold2) within 5 mV, and the gain error and vha_mv with the raw samples, so a factor of 2, a swapped sign or a swapped sense fails.

The cv_ideal testbench is the same with ideal sense capacitors of csense +- 0.1 pF. Its gain error is the absolute one, with the MIM density of CF, and is no row. ``signoff sim signoff/csa_sky130.toml cv_ideal --schematic --at cfb=1p --at csense=2p --at fsample=1meg`` at commit 63a3dde reads +0.75 % at tt, -12.18 % at ss_hot, +16.38 % at ff_cold and -11.87 % at ss_cold, as the kit's cap corners move CF by about 11.5 % and its edge term.

6 Results
---------

Table 7 gives every row and figure at every corner on the schematic, from ``signoff run signoff/csa_sky130.toml`` at commit a6ad398 (build/signoff/csa_sky130/spec/values.csv and the runs' logs).

Table 7. Front end on its schematic, csense = 2 pF, cfb = 1 pF, fsample = 1 MHz.

=======  ===============  =========  ========  ======  ===========  ===========
Corner   charge_gain (%)  force_pct  vha (mV)  Vs (V)  Vds M4 (mV)  Vds M6 (mV)
=======  ===============  =========  ========  ======  ===========  ===========
tt       +0.145           0.485      +2.5      1.200   372          401
ss_hot   -0.210           0.720      +8.2      1.020   466          303
ff_cold  +0.223           0.352      -4.7      1.380   305          470
ss_cold  +0.141           0.524      +3.5      1.020   314          451
Limit    -2 to +2         -1 to +1
=======  ===============  =========  ========  ======  ===========  ===========

The charge gain keeps 1.78 % of margin at ff_cold, its worst corner, and force_pct 0.28 % at ss_hot. The static force comes from the mass settling from vf to vref at the start of clear, while the electrodes are in state B, and from the sense step, which moves the mass by Vs (CS1 - CS2)/(CS1 + CS2) until the loop settles, so the front end with CS1 < CS2 reads the larger figure. With the reset and mass switches at 4 um the figure was 1.32 % at ss_hot (``signoff sim signoff/csa_sky130.toml cv --schematic`` at commit ea09906), and at 16 um it is 0.72 %.

Table 9 sets the least Vds of M4 and M6 beside the study's Vdsat (DR-13). The Vdsat at tt and ss_hot are those of ``make study`` (fcota datasheet, Table 5). At ff_cold and ss_cold the study gives Vds - Vdsat at vcm only (fcota datasheet, Table 6), so Vdsat there is the ac testbench's folding node (0.306 V and 0.310 V) less that headroom for M4, and vcm less the folding node less that headroom for M6.

Table 9. Least Vds in the cv testbench against Vdsat (mV).

=======  ======  ========  ======  ========
Corner   Vds M4  Vdsat M4  Vds M6  Vdsat M6
=======  ======  ========  ======  ========
tt       372     287       401     68
ss_hot   466     376       303     89
ff_cold  305     211       470     63
ss_cold  314     226       451     67
=======  ======  ========  ======  ========

The sinks keep 85 mV to 94 mV, the same as at vcm, because the folding node does not move with out. M6 keeps at least 214 mV at ss_hot, where out falls to 0.77 V at the end of sense in the front end with the negative step.

7 Planted fault and open items
------------------------------

The planted fault cf_large (tests/faults/cf_large.patch, written from the committed schematic by tests/faults/cf_large.py) adds an eleventh unit to CF. signoff applies it to a copy, rebuilds with ``make build`` and runs the charge-gain row alone, which then reads -8.88 % to -9.16 % at the four corners on the schematic and fails (faults 4 of 4, signoff run at commit a6ad398).

The front end has no layout, so charge_gain and force_pct stand in ``signoff/pending`` for the extracted netlist, and the cv testbench has not yet run with the extracted fcota inside csa. The SG13G2 front end is not built. In drive the testbench holds vf at vdd/2, where the force is zero with the electrodes at (vsp, vsn); the architecture's wording "zero force at vf = vcm" takes vcm as the electrodes' mid-level, which for the amplifier's vcm (0.56 V + vdd/4) it is not. The force study of the second review assumed vcm = vdd/2 as the amplifier's level and has not been run again.
