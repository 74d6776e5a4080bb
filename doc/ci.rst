.. ----------------------------------------------------------------------
.. ci.rst    measured CI time of make check
.. ----------------------------------------------------------------------

CI time budget
==============

1 Measured steps
----------------

``make check`` runs on a clean clone made beside the project, with an empty HOME, as ``.ci/run`` does. Every step was timed under ``taskset -c 0,1``, so on two cores, at commit df0cc27. The build of each kit started from an empty device cache, so it includes the Magic runs. Table 1 gives the figures and replaces the first budget of the architecture wherever a step exists.

Table 1. Measured time of each step, two cores.

==========================================  ===========  ====================================================
Step                                        Time (s)     Command
==========================================  ===========  ====================================================
Python environment                          9.6          ``make setup``
Build of 16 SKY130 cases, 2 caparray        10.1         ``make build/sky130/CASE.gds`` for every case
Build of 16 SG13G2 cases, 2 caparray        8.4          ``make build/sg13g2/CASE.gds`` for every case
Layout check of all 32 cases                0.3          ``make check-layout``
pytest, 272 cases on both kits              64.3         ``make test``
signoff SKY130 (DRC, LVS, PEX, faults)      20.0         ``signoff run signoff/csa_sky130.toml``
signoff SG13G2 (DRC, LVS, PEX, faults)      23.9         ``signoff run signoff/csa_sg13g2.toml``
Whole ``.ci/run``                           114.2        ``taskset -c 0,1 bash .ci/run``
==========================================  ===========  ====================================================

The two planted faults take most of the growth of each signoff run. Table 2 gives their share, from ``signoff run CONFIG --only faults`` and from the steps of each fault run one at a time in a copy of the clone (``patch -p1``, ``make build``, ``zamtile check``).

Table 2. Measured time of the planted faults, two cores, at commit df0cc27.

==========================================  ===========  ====================================================
Step                                        Time (s)     Command
==========================================  ===========  ====================================================
Both faults, SKY130 configuration           12.8         ``signoff run signoff/csa_sky130.toml --only faults``
Both faults, SG13G2 configuration           11.6         ``signoff run signoff/csa_sg13g2.toml --only faults``
ring_deleted, patch and rebuild             8.1          ``patch -p1``, ``make build``
ring_deleted, check                         0.2          ``zamtile check`` on pair_input and caparray_cc
dummy_removed, patch and rebuild            8.5          ``patch -p1``, ``make build``
dummy_removed, check                        0.2          ``zamtile check`` on pair_input and caparray_cc
==========================================  ===========  ====================================================

The build of the SKY130 input pair alone, from ``make bench`` at commit d16d746, takes 0.52 s from a cold device cache and 0.09 s from a warm one.

2 Amplifier schematic and device tables
---------------------------------------

Commit 61ca137 added the device tables, the fcota schematic and its three testbenches. Table 3 gives their steps on two cores and the whole ``.ci/run`` at that commit, which now runs the sweeps once on a clean clone. The sweeps load the kit's models 32 times, and that is nearly all of their time.

Table 3. Measured time of the amplifier steps, two cores, at commit 61ca137.

==========================================  ===========  ====================================================
Step                                        Time (s)     Command
==========================================  ===========  ====================================================
Device tables, 32 ngspice runs              238          ``taskset -c 0,1 make tables``
ac testbench, four corners                  3.0          ``signoff sim signoff/csa_sky130.toml ac --schematic``
noise testbench, four corners               2.6          ``signoff sim signoff/csa_sky130.toml noise --schematic``
op testbench, four corners                  2.9          ``signoff sim signoff/csa_sky130.toml op --schematic``
Specification rows of SKY130, 12 runs       6.2          ``signoff run signoff/csa_sky130.toml --only spec``
Whole ``.ci/run``                           407          ``taskset -c 0,1 bash .ci/run`` on a clean clone
==========================================  ===========  ====================================================

3 Sizing and study
------------------

Commits 96d54fc and 6ffe50a made the sizing write the schematic and added the study of operating points and output range. The tables gained two lengths (1.2 um and 3 um), so the sweeps now load the models 40 times. ``make sizing`` and ``make study`` are not steps of ``make check``, and the tests run one trim and the tt part of the study. Table 4 gives their time on two cores, with other runs on the other six cores of the machine during the table sweeps.

Table 4. Measured time of the sizing steps, two cores, the tables at commit 96d54fc and the rest at 6ffe50a.

==========================================  ===========  ====================================================
Step                                        Time (s)     Command
==========================================  ===========  ====================================================
Device tables, 40 ngspice runs              261          ``taskset -c 0,1 python -m zamtile.design.sweeps DIR --workers 2``
Sizing with its three trim rounds           39           ``taskset -c 0,1 make sizing``
Study, eight ngspice runs                   63           ``taskset -c 0,1 make study``
pytest, 405 tests and 3 listed misses       147          part of the whole run below
Whole ``.ci/run`` at commit 9e505ec         510          ``taskset -c 0,1 bash .ci/run`` on a clean clone
==========================================  ===========  ====================================================

Commit 02dd74b added the swing testbench and its two rows. Table 5 gives its time and that of the specification rows on two cores. The study runs as many ngspice runs as before and was not timed again, and neither was the whole ``.ci/run``.

Table 5. Measured time of the swing testbench, two cores, at commit 02dd74b.

==========================================  ===========  ====================================================
Step                                        Time (s)     Command
==========================================  ===========  ====================================================
swing testbench, four corners               1.6          ``signoff sim signoff/csa_sky130.toml swing --schematic``
Specification rows of SKY130, 16 runs       4.3          ``signoff run signoff/csa_sky130.toml --only spec``
==========================================  ===========  ====================================================

4 Amplifier layout
------------------

Commit b6700a9 draws fcota from the primitives, signs it off after extraction at the four corners, adds the swing rows and the fault pair_fingers, and sweeps the device tables at eleven lengths (44 ngspice runs). Table 6 gives the new steps on two cores, timed in a clean clone at that commit, and the whole ``.ci/run``.

Table 6. Measured time of the amplifier layout, two cores, at commit b6700a9 (the SG13G2 tables at 5d780ff).

==========================================  ===========  ====================================================
Step                                        Time (s)     Command
==========================================  ===========  ====================================================
Device tables, 44 ngspice runs              296          ``taskset -c 0,1 make tables``
SG13G2 device tables, 44 ngspice runs       7.0          ``taskset -c 2,3 make tables KIT=sg13g2`` at 5d780ff
fcota layout from its netlist               6.6          ``taskset -c 0,1 make build/sky130/fcota.gds``
Extraction and rows of SKY130, 28 runs      13.7         ``signoff run signoff/csa_sky130.toml --only pex,spec``
Three faults of SKY130                      36.2         ``signoff run signoff/csa_sky130.toml --only faults``
pair_fingers, patch and rebuild             5.8          ``patch -p1``, ``make build``
pair_fingers, noise on the faulted layout   3.1          ``signoff sim signoff/csa_sky130.toml noise``
signoff SKY130, whole                       46.4         ``signoff run signoff/csa_sky130.toml``
signoff SG13G2, whole                       16.2         ``signoff run signoff/csa_sg13g2.toml``
pytest, 704 tests and 4 listed misses       203          part of the whole run below
Whole ``.ci/run``                           674          ``taskset -c 0,1 bash .ci/run`` on a clean clone
==========================================  ===========  ====================================================

The device tables take most of the whole run, and they are swept once on a clean clone. The whole run stays within a fifth of the 60 minutes that CI allows.

Commit 5d780ff added the SG13G2 device tables, which ``make test`` now sweeps once beside the SKY130 ones. Their row in Table 6 was timed in a clean clone at that commit, with WORKERS=2 on two cores, and the figure is the first of three runs (6.6 s to 9.4 s). The SG13G2 models load in a fraction of a second, so the 44 runs add little to the SKY130 sweeps, whose time is nearly all model loading. The whole ``.ci/run`` was not timed again.

5 SG13G2 amplifier
------------------

Commits 3e1cfbb to ce6923c added the SG13G2 fcota schematic, its sizing, its four testbenches and its study. ``make check`` netlists the SG13G2 schematic and testbenches, runs their signoff rows at four corners, and runs the tests of the sizing (one trim, two noise runs through ``signoff sim``) and the tt part of the study. Table 7 gives the steps on two cores. ``make sizing`` and ``make study`` are not steps of ``make check``.

Table 7. Measured time of the SG13G2 amplifier, two cores.

==========================================  ===========  ====================================================
Step                                        Time (s)     Command
==========================================  ===========  ====================================================
SG13G2 netlists, fcota and four benches     0.53         ``taskset -c 4,5 make netlists`` stems, at fd9807c
Sizing with two trim rounds                 5            ``taskset -c 2,3 make sizing KIT=sg13g2`` at ce6923c
Study, 28 ngspice runs                      544          ``taskset -c 2,3 make study KIT=sg13g2 WORKERS=2`` at ce6923c
signoff SG13G2, whole                       32.4         ``taskset -c 0,1 signoff run signoff/csa_sg13g2.toml`` at ce6923c
pytest, 865 tests and 4 listed misses       323          part of the whole run below, at ed0afb7
Whole ``.ci/run``                           859          ``taskset -c 0,1 bash .ci/run`` on a clean clone at ed0afb7
==========================================  ===========  ====================================================

The whole run grew by 185 s against Table 6, mostly in pytest (the SG13G2 trim, the noise runs and the tt runs of the study) and the SG13G2 specification rows, and stays within a quarter of the 60 minutes that CI allows. The study's range sweeps take most of its time.

6 Switch and front end
----------------------

Commits 1e21faa to 63a3dde added the switch primitive on both kits, the SKY130 front end csa at schematic level with its cv testbench, the switch study and the planted fault cf_large. ``make check`` draws eight SKY130 and five SG13G2 switch cases, runs the cv testbench at four corners and the fault, and runs the tests of the switch, the study's one real role run at two corners, the cv figures at tt and the theory. ``make switches`` is not a step of ``make check``. Table 8 gives the steps on two cores.

Table 8. Measured time of the switch and the front end, two cores.

==========================================  ===========  ====================================================
Step                                        Time (s)     Command
==========================================  ===========  ====================================================
cv testbench, four corners, schematic       37.8         ``taskset -c 4,5 signoff sim signoff/csa_sky130.toml cv --schematic`` at 1f6a7c3
SKY130 faults, four, cf_large included      103          ``taskset -c 4,5 signoff run signoff/csa_sky130.toml --only faults`` at 1f6a7c3
Switch study, 28 ngspice runs               154          ``make switches KIT=sky130 WORKERS=2`` at 3eeff58
signoff SKY130, sum of its checks           258          drc 18, lvs 43, pex 43, spec 64, faults 90, in the whole run below
signoff SG13G2, sum of its checks           87           drc 16, lvs 20, pex 20, spec 28, faults 3, the same run
pytest, 1084 tests and 4 listed misses      335          part of the whole run below
Whole ``.ci/run``                           831          ``taskset -c 0,1 bash .ci/run`` on a clean clone at e4dc927
==========================================  ===========  ====================================================

The whole run stays within a quarter of the 60 minutes that CI allows. The cv testbench takes about 30 s a corner on one core, two front ends of 64 switch devices and fcota over six cycles, and the fault cf_large runs it again at four corners after its rebuild.

7 Front-end layout
------------------

Commits 42d27c3 to 18b325f drew csa's layout with fcota placed whole, gave the cv testbench four front ends and the mass-node capacitance, added the rows charge_gain_cp and charge_gain_alt and the headroom testbench, and run the cv testbench on the extracted csa. signoff now runs it twice at every corner (cpar = 0 for charge_gain, charge_gain_alt and force_pct, cpar = 2 pF for charge_gain_cp), and the fault cf_large runs it again at four corners after its rebuild. Table 9 gives the steps on two cores, from ``taskset -c 0,1 bash .ci/run`` on a clean clone at commit 18b325f (the times that signoff prints for its checks, and the file times of its run folders), and the layout build from a separate run.

Table 9. Measured time of the front-end layout, two cores.

==========================================  ===========  ====================================================
Step                                        Time (s)     Command
==========================================  ===========  ====================================================
csa layout, fcota drawn inside              29           ``taskset -c 2,3 python -m zamtile.blocks.csa --layout ...`` at f98c21f
One cv run on the extracted csa, one core   322 to 365   the eight runs of the clean-clone run below
pytest, 1198 tests and 5 listed misses      534          part of the clean-clone run below
signoff SG13G2, sum of its checks           77           drc 21, lvs 20, pex 20, spec 33, faults 3, the same run
signoff SKY130, drc, lvs and pex            190          drc 62, lvs and pex 64 each, the same run
signoff SKY130, spec                        1446         the amplifier benches and eight extracted cv runs, the same run
signoff SKY130, faults                      1685         four faults, cf_large's rebuild and four extracted cv runs among them, the same run
Whole ``.ci/run``                           4162         ``taskset -c 0,1 bash .ci/run`` on a clean clone at 18b325f
==========================================  ===========  ====================================================

The extracted cv testbench holds four front ends of 64 switch devices, fcota and csa's wiring, and takes five to six minutes on one core, ten times its schematic run. signoff SKY130 therefore spends 24 minutes on two cores on its rows and 28 minutes on its faults, and the whole ``.ci/run`` took 69 minutes on two cores, over the 60 minutes that CI allows. A pytest process of an earlier run that had been stopped held the same two cores for the first 160 s of this run, so the figure is high by at most that. The remedies are a coarser print step of the cv testbench (0.5 ns now, which also sets ngspice's largest step over 6 us) and fewer cycles, each of which moves the figures and must be compared with the present ones first.

8 Steps not measured yet
------------------------

No mismatch sample set and no offset testbench of csa exists yet. Their rows of the first budget still stand, and each gets a measured row here when it is built.
