.. ----------------------------------------------------------------------
.. design_review.rst    findings of the design review and their state
.. ----------------------------------------------------------------------

Design review
=============

1 Findings of the first review
------------------------------

The plan of the first release was reviewed before design work, and every finding was fixed in the architecture before layout started. No limit, corner or row was eased. The findings and their figures are those of "Design review of the first release", Section 1, Tables 1 and 1a. Table 1 keeps each finding with its fix, the test or run that must show the fix, and its state in this project. A state of open names the part of the design that will carry the covering test, and that part stands in ``signoff/pending``.

Table 1. Findings and their state.

.. list-table::
   :header-rows: 1
   :widths: 6 6 26 24 20 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - State
   * - DR-1
     - high
     - The input pair at W = 120 um, L = 0.5 um and 57 uA reads 7.6 nV/rtHz at ss_hot by itself, and short sinks at the 0.2 V floor add more than half again, mostly flicker, so the amplifier reads 14 to 22 nV/rtHz against 8. Eq. 5 reads 20 % low against .noise.
     - Size from .noise at ss_hot with flicker, keep Eq. 5 as the cross-check, 110 uA a side at W = 480 um, long-channel sinks at low gm/Id, target 7 nV/rtHz.
     - spec:input_noise at every corner on the extracted fcota, and sizing.py against .noise within 20 % at tt and ss_hot
     - covered: the extracted fcota reads 7.35 nV/rtHz at ss_hot and at most that at every corner, 0.65 nV/rtHz inside the row (fcota datasheet, Table 11, signoff run at commit 419f212). zamtile/design/sizing.py picks the tail (220 uA) from the device tables for 7.4 nV/rtHz at ss_hot, flicker included, and its prediction lies 1.6 % above and 1.9 % below .noise at tt and ss_hot, while plain Eq. 5 reads 0.753 and 0.725 of .noise (tests/test_sizing.py, datasheet Section 2). The sizing target sits above the architecture's 7 nV/rtHz, because 7 nV/rtHz takes a 240 uA tail and 299.5 uA in all (datasheet Section 2)
   * - DR-2
     - high
     - 57 uA a side, 30 uA a branch and 50 uA of bias leave no room in 300 uA, and even 80 uA a side misses the noise row while lifting the output floor.
     - Bias 20 uA or less, cascode branches 10 to 20 uA, the pair at least 100 uA a side, about 270 uA in all.
     - spec:supply_current at ff_cold and spec:input_noise at ss_hot on one sizing
     - covered: the extracted fcota takes 277.4 uA to 287.5 uA at the four corners with the 10 uA reference and 19.5 uA of bias branches, 12.5 uA inside the row at ss_cold, on the sizing that reads 7.35 nV/rtHz at ss_hot, the pair at 110 uA a side and the cascode branches at 20 uA (datasheet, Table 11)
   * - DR-3
     - high
     - A folding node at 0.1 V leaves the sink's gds at 208 uS at ss_hot and the gain at 53 dB.
     - Bias the folding node at 0.3 V or more at ss_hot with 3 dB of gain margin, and state every stack device's Vdsat and the output range at every corner.
     - spec:dc_gain at every corner, and vfold_v printed by the ac bench
     - covered: the extracted fcota keeps 77.5 dB at ss_hot (7.5 dB inside the row), and the ac testbench's vfold_v reads 0.465 V there and at least 0.306 V at every corner (datasheet, Table 11). The study gives every device's Vdsat at tt and ss_hot and Vds - Vdsat of the signal path at every corner, all saturated, the least 18 mV (M8 at ss_cold), and the output range for 70 dB against the band at every corner (datasheet, Tables 5 to 7)
   * - DR-4
     - high
     - Tying out to inn at vref in clear and drive puts M4 and M6 in triode, and autozero lands vha near the output floor. A servo from out to inn in the ac bench measures the gain at vref.
     - Reset inn to vref and CF's output plate to vcm through their own switches, and hold out at vcm in the ac and noise benches.
     - cv bench at every corner prints vha - vcm and the Vds - Vdsat of M4 and M6
     - covered at schematic level on SKY130: in csa, inn is reset to vref (SR1, SR2) and CF's output plate to vcm (SV1, SV2) in clear and drive, and out is joined to CF only in autozero and sense (SL1, SL2). The cv testbench prints vha - vcm from -4.7 mV to +8.2 mV at the four corners, and the least Vds of M4 and M6 at the end of both sampled phases, which stay 85 mV to 94 mV and at least 214 mV above their Vdsat (front-end datasheet, Tables 6 and 7, signoff run at commit a6ad398). csa has no layout yet (csa_sky130:spec:charge_gain)
   * - DR-5
     - high
     - Switches passing levels near vcm reach 571 kOhm a um on SKY130 and 167 kOhm on SG13G2 at ss, -40 C and low supply, and the charge gain is 22 % off. No CI corner was slow and cold.
     - Electrodes swing between vsn and vsp only, every switch is sized at ss, -40 C and low supply for seven time constants, and ss_cold is a corner of both configurations.
     - spec:charge_gain at ss_cold on both kits
     - covered at schematic level on SKY130: the electrodes pass only vsp and vsn, every switch is sized at ss_cold by make switches (zamtile/design/switches.py), and charge_gain reads +0.14 % at ss_cold on the schematic, within -0.21 % to +0.22 % at the four corners (front-end datasheet, Tables 4 and 6, signoff run at commit a6ad398). The standard devices leave a dead band at ss_cold (1.1 MOhm um at 0.9 V in the kit's combined models), so the SKY130 switch is drawn with the low-threshold devices, whose peak is 21 kOhm um (datasheet, Section 3). csa has no layout yet, and SG13G2 has no csa (csa_sky130:spec:charge_gain, csa_sg13g2:spec:charge_gain)
   * - DR-6
     - high
     - Cutting nf alone at fixed total W leaves gm1 and the noise unchanged, the patch touched only the schematic, and an odd ABBA finger count after the cut crashed the build.
     - The schematic holds total W and the layout passes W/nf to Magic, the patch cuts nf and W to a quarter, every fault rebuilds netlist and layout, and the finger count stays a multiple of 8.
     - faults:pair_fingers fails spec:input_noise, and a pytest that the drawn gate area equals W L of the netlist
     - covered: the planted fault pair_fingers (tests/faults/pair_fingers.patch, written from the committed schematic by tests/faults/pair_fingers.py) keeps 4 of the 16 units of M1 and M2, so nf and total W fall to a quarter and the pair stays a legal two-row pair of 8 fingers. signoff rebuilds the netlist and the layout with make build, and the extracted amplifier reads 9.34 nV/rtHz at ss_hot, so spec:input_noise fails as the fault requires (faults 3 of 3, signoff run at commit 419f212). tests/test_fcota_layout.py compares every device of the layout with the netlist and the drawn gate area with W L of all devices, and builds the quarter pair. tests/test_faults.py shows that the patch applies and keeps exactly four units a side
   * - DR-7
     - medium
     - caparray --units 1,1,4 --centroid cannot put two single units both at the centre.
     - Split every count into point-symmetric half units (1,1,4 drawn as 2,2,8) and keep the split in the intent record.
     - pytest on that command with 0 nm offset for every capacitor, DRC and LVS clean in signoff
     - covered: tests/test_caparray.py::test_request_array_is_split_into_half_units runs the request's command on both kits and finds the 2,2,8 split, every capacitor centred on the array centre and the half unit repeated in the netlist, and test_request_array_passes_the_layout_check reads 0 nm with ``zamtile check``. The case caparray_request is DRC, LVS and extraction clean on both kits in signoff
   * - DR-8
     - medium
     - A 7 by 4 caparray with a dummy ring has 18 dummies and 8 row ends, so a check of the row ends alone passes a missing inner dummy.
     - The check compares every dummy position of the intent with the drawing on all four sides, and the planted fault deletes an inner top-row dummy.
     - faults:dummy_removed, and a pytest case for each side of the ring
     - covered: tests/test_check.py::test_dummy_ring_of_a_capacitor_array removes one dummy on each of the four sides, and the fault dummy_removed of both signoff configurations leaves out an inner top-row dummy of caparray_cc (the 7 by 4 array) and caparray_request, which ``zamtile check`` reports as "dummy"
   * - DR-9
     - medium
     - Model loading alone takes about 6 minutes of a SKY130 run on 2 cores, before DRC, LVS, extraction or fault rebuilds.
     - doc/ci.rst holds a measured row for each bench, sample set, fault and pytest group, mismatch runs at tt only, and sizing sweeps are cached in make.
     - make check timed on 2 cores, with its rows in doc/ci.rst
     - in part: doc/ci.rst holds measured rows for every step that exists, the two planted layout faults included. Benches and samples get theirs when they are built
   * - DR-10
     - high
     - gm1 of about 2.5 mS puts the unity-gain frequency near 200 MHz at ff_cold, and a folding-node pole near 190 MHz costs the phase margin.
     - A compensation MIM caparray of about 4.5 pF at the output, the PMOS mirror at L = 1.5 um, and the pair's drains shared between fingers.
     - spec:phase_margin and spec:unity_gain_frequency at every corner, extracted
     - covered: CC is 7.25 pF of MIM (ten 18.85 um units), the mirror runs at L = 0.5 um and the NMOS cascodes at 0.8 um, and the pair's drains are shared between the two fingers of each unit. After extraction the phase margin is 62.76 deg at ff_cold and at least that at every corner, and the unity-gain frequency 21.20 MHz at ss_hot and at least that at every corner (datasheet, Table 11). Extraction costs 2.4 deg at ff_cold, mostly at the folding nodes, and the track orders of the pair, the cascode pair and the cascode mirror keep no node of one branch beside the other's (datasheet, Section 6)
   * - DR-11
     - high
     - On SG13G2 at ss_hot the plain folded cascode reaches only 53.5 to 55.5 dB against 60 dB.
     - Gain-boost the cascodes with small auxiliary amplifiers sharing the 40 uA that the supply row leaves.
     - spec:dc_gain and spec:supply_current at every SG13G2 corner, extracted
     - in part, at schematic level: the four cascodes take transistor-level boost amplifiers (datasheet, Section 9.1), and signoff holds the SG13G2 schematic to every amplifier row at its four corners, the gain at 83.13 dB (ss_hot, worst) and the supply at 287.9 uA (ss_hot, worst). With the boosted gates held at their operating point the same schematic reads 55.4 dB at ss_hot, and a hand calculation from each boost amplifier's own gain gives 83.5 dB and 56.3 dB (datasheet, Table 16). The bias, the references and the boosts take 24 uA of the 40 uA. The layout is not drawn (csa_sg13g2 amplifier rows in signoff/pending)

2 Findings of the second plan review
------------------------------------

Before the SKY130 layout, the SG13G2 amplifier and the front end were started, their plans were read again against the SKY130 schematic's figures. The findings DR-12 to DR-17 and their fixes are those of "Design review of the first release", Section 3, Table 3. Table 2 keeps each with its state in this project.

Table 2. Findings of the second plan review and their state.

.. list-table::
   :header-rows: 1
   :widths: 6 6 26 24 20 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - State
   * - DR-12
     - high
     - The settling row of the gain budget used a typical time constant. At ss_hot an SG13G2 amplifier at its own rows leaves 2.7 % of charge-gain error against 2 %.
     - Budget at ss_hot. The SG13G2 amplifier is designed for 70 dB and 25 MHz at ss_hot, beyond its own rows.
     - SG13G2 study of the closed-loop step at every corner; spec:charge_gain at ss_hot on both kits
     - in part: the SG13G2 schematic reaches 83.13 dB and 25.14 MHz at ss_hot, and the study's closed-loop step at beta 0.125 into 2 pF leaves at most 0.08 % of the step 290 ns after it at every corner, against 0.33 % from the one-pole figure at ss_hot, because every boost amplifier is faster than beta f_u (datasheet, Table 17). The gain at vcm -/+ band is 70.58 dB and 70.62 dB at ss_hot. csa and its cv bench are not built (csa_sg13g2:spec:charge_gain, csa_sky130:spec:charge_gain)
   * - DR-13
     - high
     - At ss_hot on SKY130 the sense step moves out 0.2 V below the floor of the 70 dB range, which was 0.40 V wide against the 0.51 V that both signs need.
     - The 70 dB range holds vcm plus and minus ((vdd - 0.6 V) x 0.2 + 0.05 V) at every corner, vcm at its middle, the folding nodes lower.
     - fcota study of the range against the band; the cv bench's Vds of M4 and M6; spec:charge_gain at ss_hot
     - covered at schematic level on SKY130: besides the swing rows (73.19 dB and 74.67 dB at ss_hot on the extracted fcota, fcota datasheet, Table 11) and the study's range, the cv testbench takes out from vcm down to 0.77 V at ss_hot for the negative step, and M6 keeps 303 mV of Vds there against 89 mV of Vdsat, M4 466 mV against 376 mV (front-end datasheet, Table 7). charge_gain reads -0.21 % at ss_hot on the schematic (signoff run at commit a6ad398). After extraction the headroom testbench reads 465 mV for M4 and 314 mV for M6 at ss_hot (front-end datasheet, Table 9, commit f98c21f), while charge_gain is missed for the reasons of the front-end datasheet, Section 8 (csa_sky130:spec:charge_gain)
   * - DR-14
     - high
     - The switch between CF's output plate and out, sized for seven time constants of 1 pF, puts a pole inside the loop near its crossover at ss_cold.
     - Every switch inside the loop keeps its pole five times above beta f_u at ss_cold.
     - spec:charge_gain at ss_cold on both kits; datasheet table of each loop switch's pole
     - covered at schematic level on SKY130: at ss_cold, beta f_u = 0.1754 x 32.25 MHz = 5.66 MHz, and the loop switches SL1, SL2 (4 um, 4.83 kOhm at their peak) put their pole at 40.2 MHz and the mass switches SM1 to SM3 at 65.9 MHz, against 28.3 MHz (front-end datasheet, Table 4, make switches KIT=sky130 at commit 3eeff58). charge_gain reads +0.14 % at ss_cold on the schematic (signoff run at commit a6ad398), and -4.77 % after extraction, its best corner, where CF's plate capacitance and the hold switch's coupling, not the loop switches, take the gain (front-end datasheet, Section 8, commit f98c21f; csa_sky130:spec:charge_gain)
   * - DR-15
     - high
     - With one input line a phase, the electrodes cannot change state 50 ns into clear, and a static force of about a quarter of full scale remains.
     - Two electrode-state inputs, ena and enb, driven by the testbench.
     - project row force_pct at every corner
     - covered at schematic level on SKY130: csa has the ports ena and enb, and the cv testbench drives them with the split of the front-end datasheet, Table 3. force_pct reads 0.35 % to 0.72 % at the four corners on the schematic, worst at ss_hot (signoff run at commit a6ad398), and 0.33 % to 0.72 % on the extracted csa, worst at ss_hot (signoff run at commit f98c21f)
   * - DR-16
     - high
     - Boosts slower than the second pole leave the SG13G2 folding-node pole in place, so raising the phase margin through CC leaves 27.7 MHz at ss_hot, and 15 uA cascode branches lower the margin further.
     - Target 70 dB and 25 MHz at ss_hot, cascode branches at 20 uA, CC sized at ff_cold with the transistor-level boosts.
     - SG13G2 schematic: phase margin at ff_cold and unity-gain frequency at ss_hot; the study's settling figure
     - in part, at schematic level: CC (7.66 pF of MIM) is sized at ff_cold with the transistor-level boosts, which gives 61.61 deg at ff_cold and 25.14 MHz at ss_hot. The cascode branches carry 18.6 uA to 20.8 uA at the four corners, because the tail reference works near the sinks' drain voltage (datasheet, Section 9.1). Extraction will take phase margin and unity-gain frequency, as on SKY130 (2.4 deg and 1.0 MHz), so the 1.6 deg of margin at ff_cold is thin. The layout is not drawn (csa_sg13g2 rows in signoff/pending)
   * - DR-17
     - medium
     - The cv bench was to read Vds - Vdsat of M4 and M6 with device probes, which signoff renumbers in the extracted netlist, so a failed probe would void the charge-gain run.
     - The cv bench reads net voltages only (fold2, and out - fold2); fcota's layout labels fold1, fold2 and out in its top cell.
     - cv bench on csa with the extracted fcota prints vds_sink_mv and vds_cascode_mv at every corner
     - in part: fcota's layout labels fold1, fold2 and out in its top cell, once each with the six ports (tests/test_fcota_layout.py::test_ports_and_probed_nodes_are_labelled_once_in_the_top_cell), and signoff's extracted netlist keeps those net names; the ac testbench reads vfold_v from fold1 and fold2 on the extracted netlist at every corner (datasheet, Table 11). The cv testbench reads v(xp.x1.fold2), v(xp.out) and their difference only, and prints vds_sink_mv and vds_cascode_mv at every corner on the schematic (front-end datasheet, Table 7). Inside csa fcota is a subcell, so these figures moved to the headroom testbench (DR-22), which reads them on the extracted csa at every corner (front-end datasheet, Table 9, commit f98c21f)

3 Cases of the second review
----------------------------

A second reading of the plan raised two cases against the front end, without simulation. Each was checked with the shortest calculation or single-gate ngspice run that shows it, and the note "Static force on the proof mass and mid-supply switches" (doc/review3) holds the commands and figures. Each case ended in a rule that csa must follow. Table 3 gives the result of each, and Table 3a what covers each rule in the SKY130 front end at schematic level.

Table 3. Cases of the second review.

.. list-table::
   :header-rows: 1
   :widths: 6 28 30 36

   * - ID
     - Case
     - Finding
     - Rule for csa
   * - RV-1
     - Holding the mass at vref in clear and autozero leaves a static force, so the zero-force vf sits near the rail and the feedback range is used up.
     - Held in kind, not in size. Sense also holds the mass at vref with the electrodes swapped and pushes back, so the static force is 20 % to 25 % of full scale (zero force at vf = 1.13 V on SKY130 at 1.8 V, not 1.74 V). Holding both electrodes at vcm in clear cancels it only when autozero and sense are equally long.
     - While the mass is at vref, the electrodes spend equal time, gaps included, at (vsp, vsn) and at (vsn, vsp) in every cycle, and pass only vsp and vsn. Drive sits at (vsp, vsn), so that zero force falls at vf = vcm.
   * - RV-2
     - Plain transmission gates do not conduct at vcm at ss, -40 C and low supply, and no reasonable width cures them.
     - Held for a 1 um gate (343 kOhm at vcm and 1.21 MOhm at 0.875 V on SKY130, 169 kOhm on SG13G2), wrong for the rest. Gates at vsp and vsn stay below 9 kOhm a um. Seven time constants of 2 pF need 56 um on SKY130 and 8 um on SG13G2, adding at most 5.4 % of the load, so no bootstrapped switch is needed.
     - Every switch that passes vcm, the output or vf is sized at ss_cold for the highest on-resistance over the levels it passes, which on SKY130 lies up to 150 mV above vcm, and is simulated at exactly its drawn W and finger count.

Table 3a. Rules of the second review in the SKY130 front end.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - ID
     - Covered by
     - State
   * - RV-1
     - csa's electrodes are joined to vsp and vsn only (SE1 to SE4, tests/test_csa.py::test_electrodes_pass_only_vsp_and_vsn). With the mass at vref they spend 355 ns in each state, gaps counted (front-end datasheet, Table 3). Drive holds them at (vsp, vsn), so zero force in drive falls at (vsp + vsn)/2 = vdd/2, which the cv testbench gives vf. The project row force_pct holds the mean force with the mass at vref within 1 % of full scale.
     - met on the schematic at the four corners, 0.72 % at ss_hot (signoff run at commit a6ad398), and 0.72 % at ss_hot after extraction (signoff run at commit f98c21f). The residue comes from the mass settling to vref at the start of clear and from the sense step, which moves the mass by Vs (CS1 - CS2)/(CS1 + CS2) until the loop settles
   * - RV-2
     - make switches (zamtile/design/switches.py) runs each role's gate at its drawn W, L and nf at every corner over the levels that it passes, and checks 7 R_max (C_load + C_term/2) against its time at ss_cold (tests/test_switches.py).
     - met at ss_cold by every role, the least margin that of the hold switches (158 ns against 240 ns), with the low-threshold devices (front-end datasheet, Table 4, make switches KIT=sky130 at commit 3eeff58)

4 Findings of the third review
------------------------------

After the SKY130 amplifier was signed off after extraction and the SKY130 front end was built at schematic level, the front end and the SG13G2 amplifier schematic were reviewed with scratch ngspice decks, and the plan changes that followed were read once more. The findings DR-18 to DR-26 and their fixes are those of "Design review of the first release", Section 4, Table 4. Table 2a keeps each with its state in this project.

Table 2a. Findings of the third review and their state.

.. list-table::
   :header-rows: 1
   :widths: 6 6 26 24 20 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - State
   * - DR-18
     - high
     - The cv bench assumed nothing on the mass node, while the off-chip sensor brings C_P. The schematic lost 1.25 % at ss_hot with 2 pF and 3.32 % with 4 pF.
     - cv bench parameter cpar, project row charge_gain_cp at 2 pF at every corner after extraction, and the tolerated C_P stated. DR-14 is worked at 2 pF.
     - spec:charge_gain_cp on both kits; a cpar sweep at ss_hot in the datasheet
     - in part on SKY130: the cv testbench takes cpar on every mass node, and charge_gain_cp is met on the schematic at every corner, worst -1.27 % at ss_hot (front-end datasheet, Table 7). After extraction it is missed, -6.43 % at ss_hot (signoff run at commit f98c21f; csa_sky130:spec:charge_gain_cp). The cpar sweep is in the front-end datasheet, Section 9. SG13G2 not built
   * - DR-19
     - medium
     - The SG13G2 bias has a zero-current state that a ramped supply finds and an operating point never shows.
     - A start-up device on SG13G2, a startup testbench on both kits with a row on it, and a fault without the device.
     - spec:startup_current on both kits; fault startup_removed on SG13G2
     - open: the startup testbench, its row and the fault are not built
   * - DR-20
     - medium
     - The cv bench repeated one step every cycle, so a memory term cancelled in the slope.
     - Two more front ends with the sign alternating every cycle, gain_error_alt_pct and the project row charge_gain_alt.
     - spec:charge_gain_alt on both kits
     - in part on SKY130: xa and xb alternate their step, and charge_gain_alt is met on the schematic, worst +0.28 % at ss_hot. The first layout put CHa and CHs in one interleaved array, whose wiring coupled the two samples by 20 fF and moved the alternating gain 7 % away from the constant one. With an array each and shielded lines the two agree within 0.7 % after extraction, where both are missed for the reasons of the front-end datasheet, Section 8 (csa_sky130:spec:charge_gain_alt). SG13G2 not built
   * - DR-21
     - medium
     - The front end had no noise figure, and the hold capacitors' kT/C, which CDS does not cancel, is comparable to Eq. 16's amplifier term.
     - The noise study models the hold capacitors' kT/C beside the amplifier's and the switches' noise and compares the output with Eq. 16 plus that term.
     - noise study on both kits
     - open: the noise study is not built (zamtile:noise_study, zamtile:theory:eq16)
   * - DR-22
     - high
     - fcota placed whole in csa makes fold1 and fold2 a subcell's nets, which a layout fault cannot probe, so cf_large's run of the cv bench would be void.
     - fold1 and fold2 labelled in csa's top cell, or the Vds figures in a bench that no fault runs; cf_large run on a copy before the layout lands.
     - faults:cf_large on the extracted csa
     - in part: the Vds figures moved to the headroom testbench, and the cv testbench probes nothing inside fcota (tests/test_cv.py). On a copy with the fault and the layout of commit b47bb2f the extracted charge_gain read -15.17 % at tt, against -7.04 % without it (signoff sim on the copy). In signoff the fault cannot be shown to turn the row, because charge_gain fails after extraction without it too (csa_sky130:faults:cf_large)
   * - DR-23
     - high
     - A startup row read 20 us after the ramp passes the case of DR-19, and idd cannot see a dead tail.
     - Row startup_time, the time after the ramp at which idd and v(fold1) are both within 10 % of the operating point, 1 us at most; the start-up device's residual current held to 1 % of its branch; a fault without the device.
     - spec:startup_time on both kits; fault startup_removed on SG13G2
     - open: not built
   * - DR-24
     - high
     - The CI budget counted the offset samples once and summed to 64 minutes.
     - Both kits' samples in the budget, the offset bench at the fewest cycles, the device tables as generated fixtures, the whole run timed on two cores at each new bench.
     - doc/ci.rst: measured whole run on two cores below 60 minutes
     - open: with the cv testbench on the extracted csa, twice at every corner and again under cf_large, the whole run took 69 minutes on two cores (CI time budget, Section 7), before any offset sample. The extracted front end misses cds_offset at ss_hot under mismatch, and the 40-sample offset testbench is still not built (zamtile:stretch:cds_offset)
   * - DR-25
     - medium
     - The row charge_gain_cp has no one-pole budget that closes, and the schematic probe read twice the budget's settling term.
     - The measured row decides. On SG13G2 a longer sense phase may be taken within the cycle.
     - spec:charge_gain_cp at ss_hot on both kits; the datasheet's cpar sweep
     - in part on SKY130: the budget at cpar = 2 pF sums to 0.76 % at ss_hot on the extracted fcota, and the schematic front end reads -1.27 % there (front-end datasheet, Tables 6 and 7). After extraction the row is missed (csa_sky130:spec:charge_gain_cp)
   * - DR-26
     - medium
     - Working the loop-pole rule at cpar = 2 pF alone loosens it for the loop switch.
     - The rule is worked at cpar = 0 and at 2 pF, and the switch table lists both.
     - make switches on both kits; spec:charge_gain at ss_cold
     - covered on SKY130: make switches KIT=sky130 lists both, the loop switch binding at 0 (40.0 MHz against 28.3 MHz) and the mass switch at 2 pF (43.9 MHz against 20.9 MHz), every verdict passing (front-end datasheet, Table 5a). SG13G2 not built

5 Random draws of primitive parameters
--------------------------------------

Random parameter sets were drawn for every primitive on both kits, built with ``zamtile prim`` and judged by ``signoff run --only drc,lvs,pex``. The single device and the cascode pair were drawn with seeds 7, 8 and 9 (uniform, near the least sizes, and at the edges: least sizes, one finger, the widest accepted finger), 120 accepted sets of each on each kit, and all 480 were clean. Random blocks of two or three primitives joined by connect were drawn with seed 7, and 6 of 20 failed; RD-11 to RD-17 come from those and from the block case crowded, and 80 blocks drawn with seeds 7 to 10 after the repairs were clean. Each finding below was reproduced by the command given, and each is mended in the library and covered by a case that signoff judges or by a pytest. The first finding came from two draws on SKY130 (seeds 1222 and 771) at commit 15bcc34, the others from draws on both kits while the SG13G2 kit was added. The switch was drawn with seed 11 on both kits with the standard devices (40 accepted sets a kit, 1 to 24 fingers, dummies 0 to 2, both guards, the least and the widest accepted fingers), and with seed 12 on SKY130 after it moved to the low-threshold devices (40 accepted sets of 45). All 120 were clean, so the switch added no finding. One fault was found while it was built: a cell named switch, the command's default name, was netlisted with the port order of xschem's own switch.sym, which holds a symbol of that name. The netlist is now written under a prefixed alias and renamed (tests/test_cli.py::test_cell_named_like_an_xschem_symbol_keeps_its_ports). Table 4 lists the findings of the draws.

Table 4. Findings of the random draws.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - ID
     - Failing case
     - Fix
     - Covering test or case
   * - RD-1
     - A pair or mirror with ``guard="none"`` left its body untapped: DRC nwell.4, LU.2 and LU.3, LVS with the well off port b, and no labelled shape for b without dummies (``zamtile prim pair --kit sky130 --device pmos --w 8 --l 0.15 --fingers 6 --pattern ABAB --dummies 1 --guard none``).
     - Without a ring the body is tapped by strips below, above and left of the rows and by the bars between rows, and b is labelled on them.
     - cases pair_none_nmos, pair_none_pmos (both kits) and pair_none_dummies (SKY130); tests/test_taps.py::test_no_guard_draws_open_strips_with_a_labelled_body
   * - RD-2
     - Magic's generators round w and l to 10 nm, so a size on a 5 nm step failed LVS by more than 1 % (``zamtile prim pair --kit sky130 --w 1 --l 0.175 --fingers 4``).
     - Both kits take w and l in 10 nm steps and refuse finer sizes.
     - tests/test_cli.py::test_bad_input_stops_with_one_line (l = 0.175 and w = 0.425 on SKY130, w = 1.705 and l = 0.175 on SG13G2)
   * - RD-3
     - On SG13G2 a finger under 0.24 um puts the source and drain pads 0.145 um above the gate pads, and the metal 1 bar joining the gate pads broke M1.b (``zamtile prim pair --kit sg13g2 --w 0.15 --l 0.3 --fingers 4``).
     - The bar joining the gate pads drops below them, one metal 1 space clear of the source and drain pads.
     - case pair_narrow (SG13G2, w = 0.15 um, l = 0.3 um)
   * - RD-4
     - On SG13G2 a tap bar ran on under the spines without contacts for more than 6 um (LU.d, LU.d1) (``zamtile prim pair --kit sg13g2 --w 1 --l 0.5 --fingers 8 --pattern two-row --guard none``).
     - Every bar is contacted up to metal 1 along its whole length and stops short of the spines.
     - cases pair_two_row_minimum (SKY130) and mirror_cascode (both kits); tests/test_taps.py::test_a_bar_lies_between_rows
   * - RD-5
     - A ring width on an odd 5 nm step put the ring's contacts off the 5 nm grid (``zamtile prim guard --kit sky130 --kind ntap --width 0.505``).
     - Contact centre lines are placed on the grid, devices are moved by whole grid steps, and ring widths and boxes off the grid are refused.
     - tests/test_cli.py::test_bad_input_stops_with_one_line (width 0.5025, box 10,10.0025)
   * - RD-6
     - A p-tap ring on a net of its own around an NMOS body shorted both nets through the substrate (LVS and extraction).
     - Around a primitive whose body is in the substrate, a p-tap ring must carry that body's port b.
     - case guard_ptap_nmos (both kits); tests/test_taps.py::test_ptap_ring_around_a_substrate_body_carries_the_body
   * - RD-7
     - An n-tap ring around a primitive with its own well broke the spacing of wells on different nets (nwell.2a on SKY130, NW.b1 and NBL.d on SG13G2).
     - The ring keeps the kit's spacing of wells on different nets from the enclosed well.
     - case guard_ntap_pmos (both kits); tests/test_taps.py::test_ntap_ring_around_a_well_keeps_the_well_spacing
   * - RD-8
     - An n-tap ring from 0.41 to 0.475 um wide on SKY130 gave a well narrower than 0.84 um (nwell.1).
     - The least n-tap ring width follows the least well width, 0.48 um on SKY130.
     - tests/test_cli.py::test_guard_at_the_least_width_passes and test_bad_input_stops_with_one_line (0.475)
   * - RD-9
     - A ring around a narrow box left a notch in its well (nwell.2a, box 1.4 um wide with an n-tap ring on SKY130) or too small a hole in its implant (pSD.l on SG13G2).
     - The box must be wide enough for every layer of the ring, its implant and its well, 0.63 um (p-tap) and 1.63 um (n-tap) on SKY130, 0.86 um and 1.1 um on SG13G2.
     - cases guard_box_ptap_least and guard_box_ntap_least (both kits, DRC); tests/test_cli.py::test_guard_around_the_least_box_passes
   * - RD-10
     - On SG13G2 Magic's generator draws the gate contacts of a 0.16 um finger 0.178 um from the source and drain pads, corner to corner, against the metal 1 space of 0.18 um (``zamtile prim pair --kit sg13g2 --device pmos --w 0.16 --l 7.02 --fingers 38 --pattern ABAB --dummies 3``).
     - A device whose own metal 1 breaks the kit's space is refused, naming the width parameter of its row. Of the finger widths from 0.15 um to 0.35 um at lengths of 0.13, 0.3, 1 and 7.02 um, only 0.16 um at 0.3 um and longer is refused.
     - tests/test_primitives.py::test_metal_space_inside_a_device and test_device_with_metal_too_close_is_refused
   * - RD-11
     - ``Block.add`` accepted neighbours that broke the spacing of wells (nwell.2a on SKY130, NW.b1 on SG13G2), of layers and implants, or of diffusion and taps from a well.
     - add refuses, under x, y, an overlap or any spacing break with a primitive already placed; primitives record their wells and the nets they carry (README, Section 6, Table 4).
     - block case crowded (both kits, DRC, LVS and extraction); tests/test_block.py, each limit at and just past it, in both orders
   * - RD-12
     - Two NMOS bodies on two block nets were accepted, and LVS found them shorted through the substrate.
     - A second substrate net in one block is refused under nets.
     - tests/test_block.py
   * - RD-13
     - A via stack on a metal 1 spine put its metal 2 pad on another net's track that crossed the spine (m2.2, M2.b, shorts).
     - Every route's shape is checked against the primitives' shapes of other nets on its layer, a shape that touches a pin of the net counting as the net's own.
     - block case crowded; tests/test_block.py
   * - RD-14
     - A refused route left vias and pads behind (m3.4a, via2.2).
     - A route is drawn whole or not at all.
     - tests/test_block.py
   * - RD-15
     - Pins on metal 3 and metal 4 (the SG13G2 capacitor array's tracks and spines) could not be reached, and connect drew nothing.
     - A pad or a via down to the riser reaches them.
     - block case crowded on SG13G2; tests/test_block.py
   * - RD-16
     - Two risers of one net could put their vias closer than the cut spacing (via3.2, V3.a), and metal 3 came within 1.34 um of a MIM on SKY130 (capm.11).
     - Vias of one net coincide or keep the cut spacing, shapes of one net touch or keep the full spacing, and metal 3 keeps 1.34 um from every MIM on SKY130.
     - block case crowded; tests/test_block.py
   * - RD-17
     - A connection point off the 5 nm grid gave a via that was not square (via.1a).
     - Points and wire ends snap to the grid.
     - tests/test_block.py

A ring around an empty box holds no device, and signoff's LVS refuses such a cell. That item stays open as a ``tool:`` row of ``signoff/pending``, and tests/test_taps.py::test_bare_ring_is_one_closed_net stands in for it.
