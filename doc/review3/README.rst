======================================================
Static force on the proof mass and mid-supply switches
======================================================

The front end (cell csa) holds the proof mass at vref through the amplifier's
input in clear, autozero and sense, and at vf in drive, while the top and bottom
electrodes are switched between vsp and vsn by transmission gates (zamtile
architecture, Section 6.1, Table 7). This note checks two cases raised against
that plan. The first is a static electrostatic force that would use up the
force-feedback range. The second is whether plain transmission gates conduct at
mid-supply at the slow, cold, low-supply corner. The front end is not built yet,
so both cases are settled by calculation and single-gate ngspice runs, and each
ends in a rule that the front end must follow.

All figures were made with ngspice 45 and Python 3.11 from the files of this
folder, on top of commit 2f7e6e6. Table 1 lists the files.

Table 1. Files.

================= ========================================================
File              Contents
================= ========================================================
force.py          mean force per cycle for each phase order, both kits
tg_ron.sp         on-resistance and terminal capacitance of a SKY130 gate
tg_ron_sg13g2.sp  the same deck for SG13G2
================= ========================================================


1 Static force on the proof mass
================================

1.1 Force law
-------------

With the mass centred and equal gaps, the net force towards the top electrode is
proportional to (Vtop - Vmass)^2 - (Vbot - Vmass)^2, in units of C0/(2d). With
the electrodes at vsp and vsn this equals 2 Vs (vcm - Vmass), where Vs is
vsp - vsn and vcm is (vsp + vsn)/2, so the form given with the case holds with a
factor of 2. force.py checks the identity at three mass levels on each kit and
supply. With the electrodes swapped (top at vsn, bottom at vsp) the sign
reverses. With both electrodes at one level the force is zero whatever the mass
voltage.

Only the mean over a cycle acts on the mass, because the mechanical bandwidth is
far below 1 MHz. force.py integrates the force over the phase table, counting
each 10 ns non-overlap gap at the levels of the phase before it, because every
switch is open and the nodes keep their charge. The amplifier's offset and the
settling of inn are left out, so the mass is at vref in clear, autozero and
sense.

1.2 Run
-------

The calculation is run from this folder with::

    python3 force.py

1.3 Results
-----------

The figure given with the case treats the sense phase as force-free. Sense
holds the mass at vref with the electrodes swapped, so it pushes the other way
and cancels most of clear and autozero. Table 2 compares the zero-force vf of the
case with the one computed with sense counted.

Table 2. vf for zero mean force, present phase order (Table 7).

====== ======= =================== ===================
Kit    VDD (V) Case, vf (V)        force.py, vf (V)
====== ======= =================== ===================
SKY130 1.80    1.736               1.128
SKY130 1.62    -                   1.003
SG13G2 1.20    1.087               0.733
SG13G2 1.08    -                   0.650
====== ======= =================== ===================

The case quotes about 1.16 V on SG13G2, which does not follow from its own
formula (1.087 V).

Table 3 gives, for four phase orders, the zero-force vf, the feedback range left
on each side of it (up to VDD, down to ground) and the static force as a share
of the full-scale feedback force (vf at a rail). The orders are the present one,
the suggested fix (both electrodes at vcm in clear) with the present durations
and with autozero and sense made equal at 265 ns each, and an order that keeps
the electrodes at vsp and vsn and swaps them for the first part of clear.

Table 3. Mean force per cycle.

============================ ====== ======= ======== ======= ========= ============
Phase order                  Kit    VDD (V) vf0 (V)  Up (V)  Down (V)  Static (%)
============================ ====== ======= ======== ======= ========= ============
Present (Table 7)            SKY130 1.80    1.128    0.672   1.128     25.3
Present (Table 7)            SKY130 1.62    1.003    0.617   1.003     23.9
Present (Table 7)            SG13G2 1.20    0.733    0.467   0.733     22.1
Present (Table 7)            SG13G2 1.08    0.650    0.430   0.650     20.4
Clear at vcm, 240/290 ns     SKY130 1.80    0.797    1.003   0.797     11.5
Clear at vcm, 240/290 ns     SG13G2 1.20    0.540    0.660   0.540     10.1
Clear at vcm, 265/265 ns     SKY130 1.80    0.900    0.900   0.900     0.0
Clear at vcm, 265/265 ns     SG13G2 1.20    0.600    0.600   0.600     0.0
vsp/vsn only, split clear    SKY130 1.80    0.900    0.900   0.900     0.0
vsp/vsn only, split clear    SG13G2 1.20    0.600    0.600   0.600     0.0
============================ ====== ======= ======== ======= ========= ============

The low-supply rows of the last three orders follow the same pattern and are
printed by force.py. In the split clear the electrodes are held swapped (top at
vsn) from 0 ns to 45 ns, float for a 10 ns gap, and are at vsp and vsn from
55 ns on. With the present Table 7 times this balances the time spent in the two
electrode states with the mass at vref at 355 ns each, on both kits and at both
supplies.

1.4 Electrode levels and the switches
-------------------------------------

The suggested levels vcm +- Vs/2 are exactly vsp and vsn, where one device of each
gate is strong (Section 2.3). The only new mid-supply level of the suggested fix
is vcm on both electrodes in clear. That switch charges 2 pF in clear (150 ns),
so for seven time constants it needs 10.7 kOhm or less. On SKY130 at ss_cold this
is a 12 um gate if vcm is exactly VDD/2 (8.8 kOhm, Table 6), and roughly 100 um
if the level can sit at the resistance peak (scaled from the R W product of
Table 6, not simulated). The split clear passes no mid-supply level on the
electrodes, so it keeps the rule set by finding DR-5 ("Design review of the
first release", Section 1, Table 1).

Any order that balances the force puts the zero-force vf at vcm. The mass-to-vf
switch then passes levels around vcm, which on SKY130 at ss_cold is where the
gate is weakest (Section 2.5).

1.5 Conclusion
--------------

The case is right in kind and wrong in size. The present phase order leaves a
static force of 20 % to 25 % of the full-scale feedback force, not the near
total loss claimed. The zero-force vf is 1.13 V on SKY130 at 1.8 V, leaving
0.67 V of range upward, where the case found 0.06 V. The suggested fix cancels
the force only if autozero and sense are made equally long, and with the present
durations it leaves 9 % to 12 % of the opposite sign.

The front end must follow this rule. While the mass is held at vref, the
electrodes spend equal time, non-overlap gaps included, at (top, bot) = (vsp,
vsn) and at (vsn, vsp) in every cycle, and time with both electrodes at one level
counts as neither. In drive the electrodes are at (vsp, vsn), so that zero force
falls at vf = vcm and the feedback range is VDD/2 each way. The electrodes pass
only vsp and vsn, so the balance is made by phase order (the split clear is one
order that meets it with the Table 7 times) rather than by a vcm level. The
charge moved by the swap inside clear flows through the inn-to-vref switch and
must settle before autozero starts.


2 Transmission gates at mid-supply
==================================

2.1 Testbench
-------------

Each deck holds one transmission gate with its bulks on the rails and its gates
fully on (NMOS gate at VDD, PMOS gate at ground). Both ends sit at the passed
level, one end 1 mV above the other, and the on-resistance is 1 mV over the
current, swept from 0 to VDD in 5 mV steps. The decks print R at vsn, vcm and vsp,
the peak R and the level at which it occurs, and the terminal capacitance at vcm
(both ends moved together at 1 MHz with the gates at AC ground). The devices
are sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 at L = 0.15 um, and
sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um. vsn and vsp are 0.30 V and
VDD - 0.30 V on SKY130, and 0.25 V and VDD - 0.25 V on SG13G2.

2.2 Commands
------------

The decks include the kits from $PDK_ROOT at run time (SKY130 through the
combined library, SG13G2 through cornerMOSlv.lib and the kit's .spiceinit). The
corner is set by editing the library line of a copy of the deck. Supply,
temperature, total width and finger count are ngspice variables. Every run had
its own folder under a scratch directory $RUN outside the repository, one
thread, and at most two runs at a time. The runs were made from a copy of this
folder with the shell function below::

    run() {
      d=$RUN/$1_$2_$3_$4_${5:-1}_${6:-1}; mkdir -p $d
      if [ $1 = sky130 ]; then
        sed "/sky130.lib.spice/s/ tt$/ $2/" tg_ron.sp > $d/deck.sp
      else
        sed "s/mos_tt$/mos_$2/" tg_ron_sg13g2.sp > $d/deck.sp
        cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $d
      fi
      (cd $d && PDK=ihp-sg13g2 ngspice -b -D vsup=$3 -D tempc=$4 \
          ${5:+-D wum=$5 -D fingers=$6} deck.sp > out.log 2>&1)
    }

    run sky130 ss 1.62 -40
    run sky130 ss 1.62 125
    run sky130 tt 1.8  27
    run sky130 ff 1.98 -40
    run sky130 sf 1.62 -40
    run sky130 fs 1.62 -40
    run sg13g2 ss 1.08 -40
    run sg13g2 tt 1.2  27
    run sg13g2 ss 1.08 125
    run sg13g2 sf 1.08 -40
    run sg13g2 fs 1.08 -40

The width runs are ``run sky130 ss 1.62 -40 W NF`` for W/NF of 2/1, 3/1, 4/1,
5/1, 6/1, 6/2, 6/3, 7/1, 8/2, 12/1, 12/6, 16/4, 24/6, 28/7, 32/8, 48/12, 56/14 and
64/16, and ``run sg13g2 ss 1.08 -40 W NF`` for 2/1, 3/1, 4/1, 6/2, 8/2, 12/3 and
16/4. The sf and fs runs were added to see how far the peak moves.

2.3 One-micron gate
-------------------

Table 4 gives the on-resistance of a gate of W = 1 um (one finger) at each
corner. At the SKY130 ss_cold corner R climbs by about 3.5 times for every 50 mV
near vcm, and its peak lies 65 mV above vcm.

Table 4. On-resistance, W = 1 um.

====== ====== ======= ====== ========= ========= ========= ========== ==========
Kit    Corner VDD (V) T (C)  R vsn     R vcm     R vsp     Peak R     Peak at (V)
====== ====== ======= ====== ========= ========= ========= ========== ==========
SKY130 ss     1.62    -40    1.30 k    343 k     8.91 k    1210 k     0.875
SKY130 ss     1.62    125    2.01 k    20.2 k    6.63 k    22.5 k     0.860
SKY130 tt     1.80    27     1.07 k    11.1 k    4.89 k    18.4 k     0.995
SKY130 ff     1.98    -40    0.63 k    3.69 k    3.69 k    10.3 k     1.150
SKY130 sf     1.62    -40    0.97 k    31.5 k    10.2 k    694 k      0.955
SKY130 fs     1.62    -40    1.24 k    244 k     5.86 k    244 k      0.810
SG13G2 ss     1.08    -40    2.33 k    169 k     5.29 k    184 k      0.550
SG13G2 tt     1.20    27     1.20 k    7.07 k    2.95 k    7.93 k     0.650
SG13G2 ss     1.08    125    2.21 k    16.0 k    5.02 k    17.1 k     0.570
SG13G2 sf     1.08    -40    2.07 k    28.3 k    3.41 k    29.1 k     0.530
SG13G2 fs     1.08    -40    1.64 k    23.0 k    4.53 k    32.2 k     0.580
====== ====== ======= ====== ========= ========= ========= ========== ==========

Resistances are in Ohm. The SG13G2 figure at vcm matches the 167 kOhm of the
architecture. The SKY130 figure at exactly 0.81 V is 343 kOhm against the
architecture's 571 kOhm, and the peak is 1.21 MOhm. At vsn and vsp a 1 um gate
stays below 9 kOhm at every corner on both kits.

2.4 Width for seven time constants
----------------------------------

Seven time constants in 290 ns allow 20.7 kOhm into 2 pF, 41.4 kOhm into 1 pF and
82.9 kOhm into 0.5 pF. The condition used below is 7 R (C + Cterm/2) <= 290 ns,
which adds the half of the gate's own terminal capacitance that sits on the load
side. Widths were tried in 4 um fingers on SKY130 and in fingers of up to 4 um on
SG13G2, and each width of Tables 5 and 6 was simulated. The width is sized at
two levels, exactly vcm and the peak of Table 4, because the peak is the level
that a switch passing the amplifier output or vf will cross.

Table 5 gives the least simulated width that meets the condition at ss_cold.

Table 5. Least width at ss_cold, 290 ns.

====== ====== ====== ======== ========= ======== ======== ============ ==========
Kit    Load   Level  W/NF     R         7 tau    Cterm    W L Cox N/P  Injection
====== ====== ====== ======== ========= ======== ======== ============ ==========
SKY130 2 pF   peak   56/14    19.3 k    283 ns   189 fF   70/69 fF     28 mV
SKY130 2 pF   vcm    6/1      20.3 k    285 ns   20 fF    7/7 fF       3 mV
SKY130 1 pF   peak   28/7     38.8 k    285 ns   94 fF    35/34 fF     28 mV
SKY130 1 pF   vcm    5/1      33.4 k    236 ns   17 fF    6/6 fF       5 mV
SKY130 0.5 pF peak   16/4     68.5 k    253 ns   54 fF    20/20 fF     32 mV
SKY130 0.5 pF vcm    3/1      64.6 k    228 ns   10 fF    4/4 fF       6 mV
SG13G2 2 pF   peak   8/2      13.9 k    195 ns   26 fF    16/18 fF     5 mV
SG13G2 2 pF   vcm    6/2      16.7 k    235 ns   19 fF    12/14 fF     3 mV
SG13G2 1 pF   peak   4/1      27.7 k    196 ns   15 fF    8/9 fF       5 mV
SG13G2 1 pF   vcm    3/1      33.4 k    235 ns   11 fF    6/7 fF       3 mV
SG13G2 0.5 pF peak   2/1      71.6 k    252 ns   8 fF     4/5 fF       5 mV
SG13G2 0.5 pF vcm    2/1      61.6 k    217 ns   8 fF     4/5 fF       5 mV
====== ====== ====== ======== ========= ======== ======== ============ ==========

W is the total width in um. Cterm is the capacitance of both ends together. Cox
is taken from the kits' oxide thickness, 8.3 fF/um2 (NMOS) and 8.2 fF/um2 (PMOS)
on SKY130, and 15.4 fF/um2 and 17.5 fF/um2 on SG13G2. The injection column is a
bound, taking each device's channel charge as W L Cox VDD/2, half of it onto the
load, and no cancellation between the NMOS and the PMOS. At the peak both devices
are near threshold and their charges have opposite signs, so the real step is
far smaller.

The on-resistance of a 1 um gate does not scale to wide gates. Table 6 gives the
SKY130 runs at ss_cold that show this, with the product R W at vcm and at the
peak.

Table 6. SKY130 at ss_cold against width and fingering.

======== ========= ========== ============= =============
W/NF     R vcm     Peak R     R W at vcm    R W at peak
======== ========= ========== ============= =============
1/1      343 k     1210 k     343 k um      1210 k um
4/1      43.7 k    365 k      175 k um      1460 k um
6/1      20.3 k    219 k      122 k um      1310 k um
6/2      210 k     458 k      1260 k um     2750 k um
6/3      1100 k    1110 k     6610 k um     6670 k um
8/2      13.8 k    139 k      110 k um      1110 k um
12/1     8.8 k     102 k      105 k um      1220 k um
12/6     9.6 k     78.4 k     115 k um      941 k um
16/4     6.8 k     68.5 k     108 k um      1100 k um
32/8     3.4 k     33.9 k     107 k um      1090 k um
64/16    1.7 k     16.9 k     107 k um      1080 k um
======== ========= ========== ============= =============

Note that 6 um drawn as three fingers of 2 um is 54 times worse at vcm than
6 um in one finger, while 12 um in six fingers of 2 um is not. This follows the
kit's binned models and cannot be predicted from neighbouring sizes, so every
switch must be simulated at exactly its drawn W and NF. The SG13G2 runs scale
smoothly, with R W near 110 kOhm um at the peak from 4 um up.

2.5 Conclusion
--------------

The case is partly right. At ss, -40 C and low supply a 1 um gate passing
mid-supply is nearly off on both kits (343 kOhm at vcm and 1.21 MOhm at 0.875 V
on SKY130, 169 kOhm and 184 kOhm on SG13G2), and it is 20 to 23 kOhm at 125 C,
so the cold corner is the right one to size at. The rest of the case is wrong.
The electrode switches of the present plan pass only vsp and vsn, where a 1 um
gate is 8.9 kOhm or less (seven time constants of 2 pF in 125 ns). Widening
does cure the mid-supply switches. Sized at the worst level, SKY130 needs 16 um,
28 um and 56 um for 0.5 pF, 1 pF and 2 pF, and SG13G2 needs 2 um, 4 um and 8 um.
The added terminal capacitance on the load side is at most 5.4 % of the load,
and the gate area is at most 8.4 um2 a device. A bootstrapped switch is not needed.

The front end must follow these rules:

* The electrodes pass only vsp and vsn.
* Every switch that passes vcm, the amplifier output or vf is sized at ss_cold for
  seven time constants at the highest on-resistance over the range of levels it
  passes. On SKY130 that peak lies up to 150 mV above vcm (Table 4), so the value
  at exactly vcm is not the one to size at.
* Every switch is simulated at exactly its drawn W and NF, because the SKY130
  models change by up to 54 times between fingerings of one width.
* CF's output plate is reset to vcm in clear, which lasts 150 ns, so that switch
  takes the 2 pF row of Table 5 (56/14 on SKY130, 8/2 on SG13G2).
* The mass-to-vf switch passes vf, which rests at vcm once the force is balanced
  (Section 1.5), into the mass node (two 2 pF sense capacitors and the input
  pair's gate, about 4.7 pF on SKY130 and 6.5 pF on SG13G2). Seven time
  constants in drive (280 ns) allow 8.5 kOhm and 6.2 kOhm, which the R W
  products above put at roughly 130 um on SKY130 and 18 um on SG13G2. These
  widths were not simulated.
* The signal-dependent part of the sample switches' charge must stay inside the
  0.3 % of the gain budget (architecture, Section 6.2, Table 9). The cv testbench
  at ss_cold is the check, because the bound of Table 5 is above it.


3 What was not run
==================

No transient settling of a switch, no charge injection simulation, no mismatch
and no extracted layout were run. The SG13G2 sf and fs corners were run cold
only. Widths above 64 um on SKY130 and above 16 um on SG13G2 were not simulated,
so the electrode switch at vcm of the suggested fix and the mass-to-vf switch are
scaled from the R W products. force.py leaves out the amplifier's offset and the
settling of inn, and treats the mass as centred.
