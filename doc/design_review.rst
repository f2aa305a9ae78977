Design review
=============

The architecture was read against the specification by reviewers who had no part in it. Each finding below was worked as a concrete case, and the plan was changed before any circuit was drawn. The table keeps the failing case, its severity, what was changed and the run that now covers it. Figures named as sign-off figures come from the whole sign-off run on the schematic that preceded the drawn core; the figures of the run on the extracted core are in the README. A second reading of the plan added cases 10 and 11, and a third reading, of the drawn core and the model, added the cases of the second table. A fourth reading, of the drawn core, the model and the datasheet as an integrator would use them, added the table of the second cut, a fifth, of both drawn blocks, the crossings and the model cards, added the table of the five corners, and a sixth, of the amplifier as an integrator receives it, added the last table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The HD3 budget took the loop gain at 500 kHz. The third harmonic is suppressed by the loop gain at 1.5 MHz, which is about 20.6 dB at ss_hot with a GBW of 80 MHz and a feedback factor of 0.2, so -36 dBc open loop gives -56.6 dBc and misses the -58 dBc row. A model with one static nonlinearity behind a linear two-pole block also misses the local Miller loop that linearises stage 2.
     - serious
     - The budget is taken at 1.5 MHz and counts the stage 2 local loop gm2 RL. The model is a Miller two-stage macromodel whose stage 2 is the static nonlinearity fitted from v(out) against v(o1).
     - hd3 at every corner (-91.2 dBc at ss_hot) and ``make hd3-halving`` (12.9 dB drop at tt). The model row (model.hd3_delta_db) at every corner, 1.6 dB (ff_cold) to 2.3 dB (ss_cold) against 3 dB in ``signoff sim signoff/pga.toml model`` on the extracted core before the model was committed, and the Macromodel table below.
   * - 2
     - At ff_cold, 1.9 V, low capacitors and in the 0 dB range the phase margin was about 50 degrees with 2 x 250 uA in stage 2, because gm1 and the GBW rise faster than the non-dominant pole.
     - serious
     - Stage 2 runs at 2 x 400 uA for gm2 near 3 mS, with the non-dominant pole at least three times and the folding pole at least six times the crossover at ff_cold, Rz above 1/gm2, and the input node taken from the real pair with CF across RF.
     - dm_loop in both ranges at every corner, reporting the worse (67.8 degrees at ff_cold), and at the ff crossings of the Crossings page on the extracted core (58.5 degrees at ff_hot_low, 70.5 degrees at ff_hot_high, 76.0 degrees at ff_cold_high).
   * - 3
     - At power-up in the 0 dB range at ss_cold with both outputs near vdd, the virtual ground sits near 1.1 V and cuts off the pair. The sinks pull both stage 1 outputs low and the amplifier latches with its outputs at vdd.
     - serious
     - The CMFB-controlled load can source the whole sink current less the fixed load, plus 50 uA per side, at every corner.
     - startup in both ranges at every corner, with runs that release both outputs from vdd and from vss (all settled within 1 us), and at the sf and fs crossings of the Crossings page on the extracted core (1.02 us at sf_cold).
   * - 4
     - At ss_cold the stage 1 common-mode current imbalance divided by the CMFB transconductance gives 27 mV to 70 mV of output common-mode error with small bias references, and the error pair drains had about 0.05 V of room with pfet_01v8 loads.
     - serious
     - Gcm of at least 0.3 mS per side, an imbalance of at most 3 uA in the worst sample, references of at least 10 um2, the tail reference at L of 2 um, and pfet_01v8_lvt error-pair loads with 0.15 V of room.
     - vocm with 30 mismatch samples in both ranges at every corner (15.9 mV worst at ss_cold), printing the error pair drain-source voltage; the controlled-load currents are printed by ``make operating-point`` on the schematic
   * - 5
     - At ss, 85 C, 1.7 V with low resistors the 12 dB gain was 0.37 dB low, because the switch resistance rises while R1 and RF fall and only the input path had a switch.
     - serious
     - An always-on gate SF in series with RF at the virtual ground, S12 four times as wide as S0 and SF, RF = 4 (R1 + 200) and R2 = 3 (R1 + 200), so the switch resistance cancels in the ratio.
     - function in both ranges at every corner (0.119 dB worst at ss_cold), and at the crossings with low and high passives of the Crossings page on the extracted core (0.121 dB worst, at ff_cold_high).
   * - 6
     - One PMOS bias voltage was planned for the pfet_01v8_lvt tail and the pfet_01v8 loads. The lvt device at a regular-threshold gate voltage carries several times its current.
     - serious
     - Only the pair is lvt in the input stage. The tail is pfet_01v8, and every current source is mirrored from a reference of its own type and length.
     - startup at every corner; ``make operating-point CORNER=...`` prints each device's margin over its saturation voltage, its current and its gm/ID on the schematic
   * - 7
     - Noise at ss_hot came to about 57 uV against the 60 uV row, with OTA thermal noise near 24 uV and flicker noise from short folding sinks near 44 uV.
     - serious
     - The noise budget is taken at ss_hot with a noise gain of 1.25, folding sinks of L 2 um or more at gm/ID near 8, and a pair area of at least 20 um2 per device.
     - noise at every corner (43.4 uV at ss_hot), with the poly resistor contribution printed from the same run
   * - 8
     - At the slow corners the stage 1 sources and the folding node sat at the edge of saturation, so gain and noise could collapse at ss_cold.
     - minor
     - A folding node budget of 0.25 V to 0.35 V, every device 50 mV above its saturation voltage at every corner, and lvt PMOS cascodes.
     - ``make operating-point CORNER=ff_cold`` on the schematic (68.9 mV least margin)
   * - 9
     - The plan did not say which configuration judges the drawn core, so a layout fault could pass unseen.
     - minor
     - Once drawn, pga_ota replaces its four children as the listed cell and gets a configuration of kind analog of its own with the open-loop gain row.
     - signoff/pga_ota.toml: DRC, LVS and dc_gain on the extraction at its four corners, and the layout fault caught by lvs
   * - 10
     - The gain error and the model HD3 difference have only an upper limit. A signed error passes any result of the wrong sign (a 12 dB range that gives -20 dB reads -32 dB against a 0.3 dB limit).
     - serious
     - The function bench reports the larger absolute error of the two ranges. The model difference will be absolute as well.
     - pytest of the gain-error measurement with errors of each sign. The model bench prints the absolute difference, and the planted fault F3 moves the model to the less distorted side, where the model row fails.
   * - 11
     - A balanced CMFB error pair with 40 uA branches cannot supply the start-up current. At most twice the balance current reaches stage 1, about 80 uA per side, against the 140 uA that the CMFB range needs.
     - serious
     - The error pair has unequal widths at equal current density (1 to 6), and the small side feeds the mirror, so the controlled load reaches seven times its balance current. The fixed load is 20 uA per side.
     - startup from each rail at every corner and at the sf and fs crossings at -40 C and 1.7 V, and vocm. A DC sweep of the CMFB with five controlled loads gave Gcm of 0.39 mS per side at tt.

Drawn core and model
--------------------

The plan of the drawn core, the crossings, the faults and the model was read once more against the specification, the sign-off manual and the circuits as built, and each case was worked on a scratch copy with short ``signoff sim`` runs. The numbers are those of that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Once pga_ota has its layout key, the core is simulated from its GDS, so a fault whose patch changes only a core circuit file moves no figure and is not caught.
     - serious
     - The first circuit fault is aimed at the network, which stays schematic: R2's unit count computed with int() truncates 9 to 8. The layout fault has build = "make layout" and patches the layout script, which reads its sizes from the circuit files.
     - the faults check of both configurations in ``.ci/run``
   * - 11
     - vocm probed an inner CMFB net through the pga wrapper and read currents through device names, which an extracted netlist renames, so vocm and startup would stop on the drawn core.
     - serious
     - The judged benches read node voltages and source currents only; the device table (margins, control-load currents, gm/ID) moved to ``make operating-point``, which runs with ``--schematic``.
     - vocm with 30 samples and startup at every corner on the extracted core in ``.ci/run`` (figures in the README)
   * - 12
     - A Miller nulling resistor swapped with its series capacitor is no slip: pm_dm hardly moves.
     - serious
     - The fault candidate was checked first with one ``signoff sim signoff/pga.toml function --corner tt`` on a patched copy: the truncated R2 gives a gain error of 0.740 dB against the 0.3 dB row.
     - the faults check of signoff/pga.toml
   * - 13
     - Configuration traps of the drawn core: the network undefined in ol_gain, the network listed in the analog configuration, pga_ota listed with its own file only, and a layout fault in the wrong configuration.
     - serious
     - ol_gain includes the network file; signoff/pga_ota.toml lists pga_ota alone with its five schematic files and holds the layout fault; signoff/pga.toml lists pga_ota with its layout and the network.
     - ``signoff run`` on both configurations in ``.ci/run``
   * - 14
     - A crossing kept as a row can only be a new corner of signoff/pga.toml, where every row must then hold.
     - serious
     - The crossings run under a configuration of their own, sim/crossings.toml, outside signoff/. Every row held at every crossing on the extracted core, so none was kept as a corner.
     - ``make crossings`` and the Crossings page (70 figures, all met)

Crossings, faults and the drawn core
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The common-mode phase margin comes closest at the hot crossings with low passives: 53.1 degrees at ff_hot_low and 53.8 degrees at ss_hot_low, against 50 degrees.
     - minor
     - None; both are met on the extracted core.
     - ``make crossings``, Crossings page
   * - C2
     - The differential phase margin is 56.1 degrees at ss_hot_low against 55 degrees, and the open-loop gain 81.3 dB at fs_hot against 74 dB.
     - minor
     - None; both are met on the extracted core.
     - ``make crossings``, Crossings page
   * - F1
     - First circuit fault: R2's unit count computed from the resistances with int() gives 8 units instead of 9, so the 0 dB range gains 12 / 11.
     - planted
     - A patch applied to a copy, tests/faults/truncated_r2.patch, with the network generated again. Once the network was drawn it was replaced (case 18).
     - the faults check of signoff/pga.toml, which must see spec:function fail; in the ``.ci/run`` of commit 8b9bf4f it failed at all four corners, 0.717 dB to 0.768 dB against 0.3 dB
   * - F2
     - Layout fault: the dummy at the right-hand end of each row takes the nets of the device beside it.
     - planted
     - A patch to the layout script applied to a copy, tests/faults/live_dummy.patch, with the core drawn again by ``make layout``; lvs reports the widened devices. It was made again against the second cut (case 18).
     - the faults check of signoff/pga_ota.toml, which must see lvs fail; in the ``.ci/run`` of commit 8b9bf4f lvs found xpair_p at W 630 um against 600 um, and other devices widened alike
   * - F3
     - Second circuit fault: the cubic term of the stage 2 law in the output swing, which carries most of the third-order current along the network load, is entered in the model with a minus sign.
     - planted
     - A patch to the model applied to a copy, tests/faults/flipped_cubic.patch, with the model compiled again by ``make model``. The core and its fit are unchanged, so only the model moves. It was made again against the new law (case 18).
     - the faults check of signoff/pga.toml, which must see spec:model_hd3 fail; one ``signoff sim signoff/pga.toml model`` on a patched copy gave 4.8 dB (tt), 3.2 dB (ss_cold), 2.4 dB (ss_hot) and 8.9 dB (ff_cold) against 3 dB
   * - H1
     - On the first extraction, vcmfb carried 84 fF of wiring and pm_cm fell from 59.3 degrees (schematic) to 51.2 degrees at ff_cold.
     - serious
     - vcmfb runs up the axis of the core and the CMFB rows sit next to each other; 57.9 degrees at ff_cold on the extraction. The design notes give the steps.
     - cm_loop at every corner in ``.ci/run`` (57.9 degrees worst, at ff_cold, commit 8b9bf4f) and at every crossing (53.1 degrees worst, at ff_hot_low)
   * - H2
     - The kit's Magic generators leave contacts, metal and centres that the layout script must not contact or place over again; the first DRC had 264 contact spacing errors.
     - serious
     - Ends that carry contacts are used as they are, the via stack pads meet the metal 3 area, and straps are snapped to the grid.
     - drc of signoff/pga_ota.toml (KLayout's deck and Magic's rules)
   * - H3
     - The halves are mirror images in their devices, but the side trunks are not: the p-side nets and the shared nets run on the left, the n-side nets on the right, so the wiring capacitance of the two halves differs.
     - minor
     - None in the first cut, so the difference was in every figure taken on its extraction. The second cut mirrors the routing (case L2).
     - hd3, vocm and the phase margins on the extracted core in ``.ci/run``
   * - H4
     - The crossings would simulate whatever GDS lay in the worker's copy, or none, since the GDS is not committed.
     - serious
     - pga/crossings.py draws the core with ``make layout`` in its copy of the sources before the workers start, and the page names the drawn cells.
     - ``make crossings``

Macromodel
----------

The model and its fit were read against the transistors at tt with the model bench and scratch runs of the same decks. The design notes give the figures of each step.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A stage 2 law in the stage 1 swing alone, fitted from two loads, left residuals as large as the cubic current, because the output swing bends the stage 2 current through the output conductance of both devices. The model gave HD3 7.0 dB below the transistors at tt.
     - serious
     - The law is a cubic in the stage 1 swing and the output swing with cross terms, fitted from six traces that two loads and three pushed currents spread over the plane of the two swings.
     - the model row at every corner, and pytest of the law's fit on a known law
   * - M2
     - A cubic law can fold over beyond its fitted range, and the operating-point search of the HD3 transient found the second root, where stage 2 has negative slope, so the run stopped.
     - serious
     - The law holds over the fitted range of both swings and follows its tangent plane outside it.
     - the model row and both records, whose runs start from the operating point
   * - M3
     - The input-to-output response fixes gm_stage1 over c_miller but hardly the split of the stage 1 node capacitance between c_stage1 and c_miller, which sets the local loop that linearises stage 2. The model gave HD3 5.9 dB above the transistors at tt.
     - serious
     - The AC characterisation also drives a current into the outputs, and the fit takes the output impedance and the Miller coupling back to stage 1.
     - the model row at every corner, and pytest of the AC fit on a known two-pole response
   * - M4
     - Under the sign-off's HSPICE compatibility mode every point of a DC sweep starts again with gmin stepping, so the six traces of the law would take about 20 minutes a corner.
     - minor
     - The DC transfer is traced by a transient ramp up and back down, whose capacitive currents cancel in the fit.
     - the model bench in ``.ci/run``
   * - R1
     - A two-tone IM3 point or a settling run on the extracted core takes 6 to 8 minutes at tt, so sweeps over amplitude, spacing, range and corner would not fit in CI.
     - minor
     - ``make im3-sweep`` and ``make settling`` run on the macromodel, which each fits at its corner with the code of the model bench. The settling target also runs at tt on the extracted core.
     - the pages Two-tone intermodulation and Range-switch settling (commit 571e9ac, no failed point). At tt the extracted core settles within 1 ns of the model in both directions. Two scratch runs of the IM3 deck at tt on the extracted core (12 dB range, 100 kHz) gave -103.2 dBc at 1 Vppd and -115.7 dBc at 0.5 Vppd, against -104.9 dBc and -117.0 dBc on the model.
   * - R2
     - With a tone present, the output after a range switch never returns to a fixed value, so a settling band on the output alone has nothing to settle to.
     - minor
     - Each switched run is repeated with the range held at its final value, and the settling time is read on the difference of the two, against 0.1 % of the held run's peak.
     - pytest of the settling measurement on a known exponential, and ``make settling``

Second cut of the core, drawn network, model and datasheet
----------------------------------------------------------

The drawn core, the model and the datasheet of commit f9d8ccb were read as silicon and as an integrator would read them: the layout script and its extraction were measured, the model was driven from a deck of its own, and the datasheet was read for what a receiver needs. The plan of the second cut, the drawn network and the model repairs was then read against the specification, the sign-off manual and the project as built, with scratch runs. Cases 15 to 19 come from that reading of the plan. Unless a row says otherwise, "the whole run" below is ``make signoff`` at commit 5991995 on a clean clone, with both blocks extracted, and "the table" is doc/layout/pga_ota_wiring.csv, whose figures are those of the same commit (commit 13f71c7 renamed some of its rail junctions, and no figure changed).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - L1
     - xload_p and xload_n (two fingers each) were not interdigitated: their centroids lay 131 um apart at the two ends of their row, with xload_ref at the centre, and xctrl_p and xctrl_n were not common-centroid either, because the placement code put the odd leftover unit of a pair at the row ends.
     - serious
     - Every row is a placement string checked against the finger counts of the circuit files, with every matched pair common-centroid about the axis within 0.5 um, odd units on the axis and references beside their mirrors. xctrl_p and xctrl_n have five units each, so their centroids stay 0.13 um apart.
     - the placement checks of layout/pga_ota.py at every ``make layout``, and tests/test_layout.py
   * - L2
     - The p and n halves were routed differently: xp 68.7 fF against xn 58.1 fF, o1p 88.7 against o1n 75.3, load_p 53.2 against 43.1, and o1p coupled 9.6 fF to vbp and 9.5 fF to vbn where o1n coupled under 1 fF. Tracks were ordered alphabetically and every shared trunk ran on the left.
     - serious
     - Every channel has a mirror-ordered track list, p trunks run on the left and n trunks on the right at equal distance from the axis, and shared nets have a trunk on each side.
     - the table (every pair within 1.34 fF, xp/xn 60.8 and 60.9 fF, o1p/o1n 99.8 and 99.6 fF, bias coupling within 0.12 fF), ``make check-layout`` in ``.ci/run``, and the fault that moves one o1n track out of mirror order, caught by that check in the whole run
   * - L3
     - Each supply rail met its trunk through one via2, 870 uA on the loads_p vdd rail and 800 uA on the stage2_n vss rail against 0.48 mA a via2, and the rails were fed from the left end only: 8.1 mV of drop at the right end of the loads_p row, about 1.5 mV of input offset. The extraction is capacitance only, so no row of the sign-off could see it.
     - serious
     - vdd and vss come in on metal 4 and reach every rail from both ends through via2 and via3 arrays, and the metrics script computes each junction's current, via count and drop and the drop to each matched source from the drawn GDS.
     - the table (264 junctions, the worst 0.19 mA through 18 via2; drops at most 0.26 mV, the halves within 6 uV) and ``make check-layout``
   * - L4
     - The pair's guard ring was contacted on its bottom side only with one tie to vss, and every tap strip was strapped to metal at its ends only, through li.
     - minor
     - The ring is contacted and strapped in metal 1 on all four sides, and every tap strip is strapped in metal 1 along its length.
     - drc of signoff/pga_ota.toml in the whole run, Magic's LU.3 among its rules (design notes)
   * - L5
     - Devices took about 20 % of the 36,372 um2 box, and 35 % was empty beside rows narrower than the widest.
     - minor
     - Wide devices are split over two rows and the rows are balanced, within the area budget of 25,000 um2.
     - pga_ota.area_um2 of the whole run, 19,359 um2, and the area row of the table
   * - 15
     - Routing rules that trunk every shared net to a side would take vcmfb off the axis. pm_cm at ff_cold is 57.9 degrees with its 30 fF of wiring, and 40, 60 and 80 fF added take it to 53.5, 51.5 and 49.6 degrees, under the 50 degree row.
     - serious
     - vcmfb runs up the axis on its own track, within 40 fF in all and 2 fF to each stage 1 output.
     - the table (26.0 fF, under 0.01 fF to each stage 1 output), cm_loop at ff_cold in the whole run (57.0 degrees) and at the crossings (52.5 degrees at ff_hot_low)
   * - 16
     - A check that refuses a fitted value outside its physical range stops the model bench at ss_cold, where c_stage2 fits to 8.8e-25 F, and r_zero and c_miller fit to 77 to 301 ohm and 1.72 to 2.40 pF against 820 ohm and 1.6 pF drawn.
     - serious
     - c_stage2 is read from the extracted output node (0.123 pF), r_zero and c_miller are named as effective values, and only then is every fitted value held to a range.
     - the model row at every corner in the whole run (r_zero_effective 76 to 320 ohm, c_miller_effective 1.75 to 2.29 pF), and pytest on ss_cold traces that fit and on the same traces garbled, which raise
   * - 17
     - A rail limit fitted jointly with the cubic out to the rails moves the cubic that sets HD3 at 1 Vppd: widening the fit window from 0.35 to 0.40 V a side takes the model row from 2.26 to 3.06 dB at ss_cold.
     - serious
     - The cubic is fitted over 0.30 V a side, and the output limit is a separate term, zero inside that window and smooth at its edge, fitted from the ramp beyond it.
     - the model row in the whole run (1.28 dB at tt to 1.69 dB at ss_cold), pytest of the limit term inside the window, and ``make hd3-sweep`` at commit 5991995, where the model stays within 2.4 dB of the transistors from 0.25 to 3.5 Vppd
   * - 18
     - None of the three planted faults survives the change: truncated_r2 regenerates only a netlist that is no longer simulated, live_dummy patches a function that the redraw removes, flipped_cubic patches lines that the new law rewrites, and nothing catches a track moved out of mirror order.
     - serious
     - Each fault is planted again: R1 typed short in the network's generator, whose build regenerates the netlist and the layout (transposed_r1), a live dummy against the new script, the cubic term in v flipped in the new law, an o1n track moved out of mirror order for ``make check-layout``, and one RF unit bypassed by a strap in the drawn network.
     - the faults check of all three configurations in the whole run: transposed_r1 by the function row at every corner (1.47 to 1.68 dB), flipped_cubic by the model row at every corner (3.55 to 10.6 dB), live_dummy and bypassed_rf_unit by lvs, o1n_track_order by ``make check-layout``
   * - 19
     - The model bench, the IM3 and settling records and the cards included the network's schematic themselves, so they would keep simulating it, without wire loads, while every other row ran on its extraction.
     - serious
     - The model bench and both records list cell = ["pga_ota", "pga_feedback"], the fit takes the network from the sign-off netlist, and the cards are fitted by the model bench.
     - the model bench's transistor HD3 in the whole run, equal to the hd3 row at every corner (-96.99, -98.18, -90.74 and -102.20 dBc)
   * - N1
     - The network was simulated from its schematic with estimated wire loads, so no figure of the amplifier came wholly from an extraction.
     - serious
     - The network is drawn by layout/pga_feedback.py, loses its wire loads, is listed with its layout in signoff/pga.toml and gets signoff/pga_feedback.toml with the gain-error row on its extraction.
     - signoff/pga_feedback.toml in the whole run (DRC, LVS, 0.117 dB at ss_cold, 4,553 um2), ``make network-wiring`` (xp and xn 17.50 fF each)
   * - M5
     - Driven from a deck outside the project at tt in the 12 dB range, the model gave HD3 of -86.0 dBc against -80.5 dBc at 2 Vppd and -83.7 against -52.7 at 3 Vppd, and at 4 Vppd swung from -0.10 V to 1.90 V on 1.8 V where the transistors clip at 0.04 V and 1.76 V.
     - serious
     - Stage 2 sources no more than a fitted pull-up current and each device loses its current within its headroom of a rail, fitted from the ramps out to the rails.
     - ``make hd3-sweep`` at commit 5991995: -79.6 against -79.9 dBc at 2 Vppd and -52.6 against -52.1 dBc at 3 Vppd; pytest runs the compiled model overdriven in ngspice and its outputs stay inside the rails
   * - M6
     - The model ignored vdd and iref, so it amplified with neither.
     - serious
     - Every current follows the current into iref, and the stages stop smoothly when vdd leaves no room between the two limits.
     - pytest runs the compiled model in ngspice: a loop gain of 4.00 with vdd and iref and 1.00 (the passive path) without either
   * - M7
     - The model had no card that a user could take: its parameters lived only in the run folders of the model bench.
     - minor
     - ``make model-cards`` writes a card for each corner with a pga_ota subcircuit of the core's ports, naming its run and commit, and the README gives the lines a deck needs.
     - models/pga_ota_*.spice from ``make model-cards`` at commit 5991995, and pytest of the card writer
   * - D1
     - The gains are defined from the source voltage through 200 ohm per side, and R1 is sized with it: with 50 ohm sources the 12 dB gain is 12.58 dB, with 1 kohm 9.63 dB. The datasheet said neither, nor the input resistance, nor the DC current drawn from the input common mode (19.9 and 32.0 uA per side at tt).
     - serious
     - The datasheet defines the gains, and ``make interface`` records gain against source resistance, input resistance and input current in both ranges at every corner.
     - doc/records/interface.csv at commit 5991995 (12.58, 12.04 and 9.63 dB; 9.85 and 2.30 kohm; 19.9 and 31.9 uA at tt)
   * - D2
     - The datasheet gave no maximum output swing, no input offset, no word that the start-up row includes a 1 us supply ramp, no pin order and no list of deliverables.
     - minor
     - Sections for output swing (from the HD3 sweep), input offset (30 samples at every corner, from the vocm bench), start-up (each case at every corner), the subcircuit with its pin order and the deliverables.
     - doc/datasheet.rst from ``make datasheet`` at commit 5991995
   * - D3
     - The sign-off figures cited a run whose values were not in the repository, the area was cited from two commits, the crossing ss_cold_high was the corner ss_cold, the phase-margin row did not say it was the worse of both ranges, and the output common mode had a meaningless minimum.
     - minor
     - ``make signoff-record`` commits every figure and verdict of the whole runs with their commit, the datasheet reads only those records, the areas come from the same run, ss_cold_high is dropped, the phase-margin rows say "worse of the 0 dB and 12 dB ranges", and a row with mismatch samples gives its worst sample only.
     - doc/records/signoff_values.csv and signoff_runs.csv at commit 5991995, pytest of the datasheet generator
   * - D4
     - The legend of the IM3 curve hid its worst points, the settling curve could not show an 81 ns settling on a 20 us span, and the layout picture had no scale and unreadable labels.
     - minor
     - The IM3 legend sits beside the panels, the settling curve zooms on both edges with the 0.1 % band, and the pictures carry a scale bar and port labels kept apart.
     - doc/curves/ from ``make curves`` and the pictures from ``make layout-picture`` at commit 5991995

Five corners, enable and the third cut of both layouts
------------------------------------------------------

The crossings of commit de256f5, both layouts read from their GDS and extractions, the circuits and benches, and the model cards driven from a deck outside the project gave the cases C1 to B1. Cases 20 to 23 come from the reading of the plan that followed. Unless a row says otherwise, "the whole run" below is ``make signoff`` at commit d82669a on a clean clone, with both blocks extracted, which ended SIGNOFF PASS in all three configurations, and "the table" is doc/layout/pga_ota_wiring.csv of commit 7458503, whose drawn core is the same as that of d82669a.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The worst corners of both loops lay outside the four sign-off corners: on the extraction pm_dm was 55.5 degrees at ss, 85 C, 1.7 V with low passives and pm_cm 52.5 degrees at ff, 85 C, 1.7 V with low passives, against 62.0 and 57.0 degrees at ff_cold, which was the worst corner of no row.
     - serious
     - Five sign-off corners (tt, ss_cold, ss_hot, ss_hot_low, ff_hot_low), with the vocm row at all five. ff_cold (1.9 V, -40 C, low passives) moved to the crossings, and the records and cards follow the five corners.
     - the whole run: pm_dm worst 60.6 degrees at ss_hot_low, pm_cm worst 55.9 degrees at ff_hot_low, vocm worst 16.8 mV at ff_hot_low; the ff_cold crossing on the Crossings page
   * - P1
     - Extraction cost about 6 degrees of both margins (pm_dm 61.8 degrees on the schematic against 55.5 extracted at ss_hot_low), and only the common-mode part had been traced.
     - serious
     - The net-by-net table of the design notes (``make wiring-cost``) puts the differential loss on the folding nodes (3.5 degrees), xp and xn (2.0) and the stage 1 tail (1.9), and the common-mode loss on vcmfb (3.8) and the tail (2.6). The nulling resistor went from 820 ohm to 1.2 kohm, whose zero wins back more than the whole loss. Goals of 58 and 53 degrees in signoff/pga.toml hold the margin won.
     - the whole run: pm_dm 60.6 and pm_cm 55.9 degrees at their worst corners, both goals met
   * - P2
     - The phase-margin measurement read the first unity crossing only, so a loop gain lifted back over unity by a zero above it would have passed, and no gain margin was given.
     - serious
     - pga.measure.phase_margin fails when the loop gain crosses unity again, and pga.measure.gain_margin reads the margin where the phase reaches -180 degrees. Both loop benches print it.
     - pytest (a resonance that lifts the loop over unity fails and one that stays under passes; three equal poles give 6.02 dB); the whole run: gain margins at least 16.2 dB (dm_loop, ss_cold) and 16.7 dB (cm_loop, ss_hot_low)
   * - P3
     - A stage 2 at 600 uA a side with half-density loads and Cc of 1.1 pF gave 3.5 dB less HD3 at 1 Vppd at ss_hot for 0.73 mW, but cost 4.2 degrees of pm_dm on the schematic.
     - minor
     - Not taken. With that cost the extracted pm_dm would fall to about 56.4 degrees at ss_hot_low (an estimate), under the 58 degree goal. HD3 stays -90.7 dBc at ss_hot against the project's goal of -93 dBc.
     - the pending row hd3_goal, printed by every CI run
   * - E1
     - The amplifier had no off state.
     - serious
     - Pin ena: with it low iref is shunted to vss, every bias line goes to its off rail, vcmfb to vdd and o1p and o1n to vss, so the outputs float at the input common mode. 13 devices of at most W 2 um are drawn in the core's placement strings. Rows off_current (at most 1 uA from vdd), wake_up (at most 1 us) and wake_up_current (at most 5 mA) in signoff/pga.toml.
     - the whole run: off current at most 122 nA (ff_hot_low), wake-up at most 0.61 us (ss_hot) over both ranges, a range edge while off and a supply ramp while off, peak vdd current at most 1.53 mA (ss_cold)
   * - E2
     - Released after vbp, vbpc lets vbp run to vss while the load reference is still off, which turns every stage 2 load hard on.
     - serious
     - The PMOS off devices release on the ena edge and the NMOS ones and the iref shunt one inverter later, so no cascode line is released after its main line.
     - wake_up_current in the whole run (1.53 mA worst); a scratch run with vbpc released 200 ns late peaked at 5.09 mA (design notes)
   * - B1
     - The startup testbench ramped vdd but fed iref from a reference supply that did not ramp.
     - minor
     - The reference supply ramps with vdd, and the reference gives up its current below 0.2 V of headroom.
     - startup in the whole run: at most 1.01 us (ss_cold) from the start of the ramp
   * - L6
     - Each stage 2 drain reached its metal 3 trunk through one via2, 400 uA through one cut against the kit's 0.48 mA, and the table covered supply junctions only.
     - serious
     - Two via2 at every trunk junction, and the table lists every signal junction above 50 uA with the cuts that its current needs, held by ``make check-layout`` to twice that.
     - the table: 7 signal junctions, the worst 0.40 mA through 2 via2; ``make check-layout`` in every CI run
   * - L7
     - The pair's guard ring metal was tied to vss on its bottom side only (145 via1 there, none elsewhere).
     - minor
     - Tied on all four sides (145, 145, 23 and 23 via1), through the outer vss straps only, so no strap crosses the pair.
     - DRC and LVS of signoff/pga_ota.toml in the whole run; the fold wiring in the table (197.2 and 195.9 fF, 0.3 fF more than before)
   * - L8
     - The network's switch nodes were routed differently on each side (tapp 23.1 against 28.5 fF, endp 9.6 against 15.6 fF) and xp and xn coupled unequally to the range lines, because the script searched for tracks.
     - serious
     - Every channel has an explicit mirror-ordered track list and the switch band is a mirror image. ``make network-wiring`` holds the matched nets to 2 % or 1 fF and their coupling to gain0 and gain12 to 0.2 fF.
     - ``make network-wiring`` in every CI run: tapp and tapn 20.17 and 20.18 fF, endp and endn 10.41 fF each, couplings within 0.02 fF
   * - L9
     - R1 of each side lay outside the array with no dummy, and its ratio to the unit (2.757) cancels neither a gradient nor etch proximity.
     - serious
     - R1 is two halves at opposite corners of the array with dummies beside them, and every string's centroid lies on the centre of the array.
     - LVS of signoff/pga_feedback.toml and the gain error of 0.125 dB at ss_hot in the whole run; R1 2250.1 ohm against a unit of 816.4 ohm on the extraction (a scratch ngspice run at tt)
   * - L10
     - The layout scripts were 940 and 675 lines, with searches and two copies of the same drawing helpers.
     - minor
     - The generic helpers live in layout/kit.py and both scripts use them, with no search. The network script is 408 lines. The core script is 719 lines, above the aim of about 400, because its own row, ring, trunk and passive-strip drawing remains.
     - the GDS of both blocks compared layer by layer and label by label before and after the move, with empty XOR
   * - O1
     - The input-referred offset sigma at tt rose from 7.0 mV to 10.6 mV at the output when the network was drawn.
     - minor
     - Explained, not reduced: on 300 samples the drawn network gives 8.81 mV against 8.86 mV with its schematic, so the rise was the spread of two sets of 30 draws. The network's DC current turns its resistor mismatch into about 2.2 mV of the 8.8 mV, and the core's own mismatch gives the rest.
     - the three 300-sample runs of the design notes
   * - 20
     - Magic's ``lef write`` on the core's GDS wrote no PIN, because the scripts label ports on the text datatypes only.
     - serious
     - Every port of the macro is a pin shape on the metal's pin datatype at the cell's edge, with its label on the same datatype. The leaves' inner labels stay on the text datatypes.
     - the lef check of signoff/pga_macro.toml in the whole run of M1 (10 pins, no metal outside a PIN or OBS); tests/test_views.py
   * - 21
     - HD3 alone cannot see the wiring between the blocks, and the loop benches cannot run on a flat macro.
     - serious
     - xp and xn are held to 15 fF each between the blocks. The wiring of every run between the blocks is written from the macro's extraction into circuits/pga_wiring.spice, a rebuilt view of signoff/pga_macro.toml, and is simulated inside the network's netlist in every row of signoff/pga.toml (case M8 gives why not in pga.spice).
     - pm_dm and pm_cm of the whole run of M1 with the wiring in place: 60.4 deg at ss_hot_low (60.6 without it) and 55.8 deg at ff_hot_low; ``make check-macro-wiring`` in every CI run (9.51 and 9.54 fF)
   * - 22
     - A sixth controlled unit a side, which would have put xctrl on a common centroid in one row, moved the common-mode error at tt from 1.2 to 10.8 mV, because the 5 to 2 ratio of units to CMFB diodes sets the balance point.
     - serious
     - Five units a side in two cross-coupled rows whose centroids coincide exactly, and the centroid check's tolerance set at the 5 nm grid.
     - the placement check at every ``make layout``; vocm at ff_hot_low (16.8 mV worst of 30) and cm_loop at ff_hot_low (55.9 degrees) in the whole run
   * - 23
     - A fault that removes an off device from a circuit file stops ``make layout``, which is no catch.
     - serious
     - The enable fault is a slip that the layout follows: the vbp pull-up's drain typed on vbpc (tests/faults/vbp_pullup_on_vbpc.patch), built with ``make layout``. It was checked with one ``signoff sim`` run on a patched copy before the patch was written (199.2 uA at tt).
     - the faults check of the whole run: caught by off_current at all five corners, 155.9 to 201.1 uA

The macro and the integrator's views
------------------------------------

The blocks of commit b82721c were read as an integrator would take them: as layout, as an abstract, as views for the chip's own flows, as a datasheet, and as a model card in a deck of its own. The outside deck ran the tt card and the extracted transistors at tt. Cases M1 to M7 come from that reading, M8 to M10 from building the macro, and M11 from the device voltages during an ena edge, which no bench of the project reads. Unless a row says otherwise, "the whole run" below is ``make signoff`` at commit 1d2ba55 on a clean clone, which ended SIGNOFF PASS in all four configurations, and "the model record" is ``make model-check`` at commit d0163ee, on the cards fitted at commit ae29db5.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - M1
     - No layout of the amplifier was shipped. pga_ota and pga_feedback were two GDS files whose pins lay 4 um to 60 um inside the cell (xp and xn 11.5 um, vcmfb 59.8 um, the core's vdd 37.8 um), 14 inner nets were labelled like ports, and the sign-off joined the two cells with ideal nets.
     - serious
     - layout/pga.py places both GDS in one cell, 128 by 225 um, the network below the core, with mirror-matched runs, the control lines on tracks of their own and metal 4 supply columns that feed every bus from both ends. Its pins are on its edge, and its LEF comes from Magic's lef write. signoff/pga_macro.toml runs DRC, LVS, the LEF check, the locked HD3 row and the bandwidth and gain-error rows on the macro's extraction at five corners, and plants xp and xn crossed between the blocks.
     - the whole run: pga_macro SIGNOFF PASS, HD3 -90.7 dBc at ss_hot, bandwidths 22.7 and 9.9 MHz and gain error 0.125 dB at ss_hot, area 28,800 um2 against 30,000, the crossed runs caught by lvs
   * - M2
     - The tt card slewed at 71 V/us against 48 V/us for the transistors on a 1.2 V step and recovered in 52 ns against 86 ns, because stage 1's current had no limit.
     - serious
     - Stage 1 steers (tail_current / 2) tanh(gm_stage1 (xp - xn) / tail_current), with tail_current fitted from a step on the transistors and refined on the model until the slews agree within 1 %.
     - the model record: slew within 0.4 V/us of the extracted core at every corner (51.0 against 50.8 V/us at tt), recovery to 0.1 V within 3 ns; the model bench prints both slews in every run
   * - M3
     - The card's vdd to output common mode was -122 dB at 1 kHz against -65.5 dB on the transistors, because the model had no supply path.
     - serious
     - vdd is followed through two lags of one fitted time, and five gains take it into the stage 1 outputs and the outputs, fitted from an AC run with a source on vdd.
     - the model record: within 0.7 dB of the extracted core at 1 kHz, 1 MHz and 10 MHz at every corner (-65.6, -49.2 and -19.3 dB against -65.5, -49.3 and -19.6 dB at tt)
   * - M4
     - With iref at zero the transistors gave -44 dB with both outputs at 3 mV, and the card 0 dB with the outputs at 0.5 V. With ena low the card gave 0 dB against -1.9 dB, because the core's sense resistors stay between the outputs.
     - serious
     - The model pulls each output to vss through a fitted off_resistance when ena is high and no current flows into iref, and holds sense_resistance between sensep and sensen in every state.
     - the model record: with iref at zero -44.1 against -44.0 dB and 3 mV on both at tt, within 0.1 dB at every corner but ss_cold (-21.5 against -22.8 dB, named in the design notes); with ena low -1.9 dB and 0.500 V on both at every corner
   * - M5
     - The tt card in an ss_hot deck gave HD3 5.6 dB better than the ss_hot card, and no card said at which corner it holds.
     - minor
     - The first lines of each card say that it holds at its own corner only, and why.
     - the five cards of models/; the model record's HD3 of the tt card in each corner's deck (5.9 dB better than the ss_hot card there)
   * - M6
     - The README stated fitted ranges of the cards that none of the cards held.
     - minor
     - The README gives the ranges of c_miller_effective and r_zero_effective as the five committed cards hold them, 1.83 to 2.70 pF and 201 to 615 ohm.
     - the cards fitted at commit ae29db5
   * - M7
     - The datasheet lacked most of what an integrator chooses on: supply current at each corner, supply and common-mode rejection, output impedance, slew, overload recovery, HD2 with mismatch, the input common-mode range, the tolerance to vcm and iref, the largest load, absolute maximum ratings, ESD, and the macro's outline and pins.
     - serious
     - ``make integrator`` runs seven testbenches on both extracted blocks and writes doc/records/integrator.csv, and the datasheet gives each figure with its run. The datasheet also gives the macro's pin table and outline from its LEF, the ratings from the kit's device limits, and the ESD statement.
     - the record at commit ae29db5: 1.12 mA at tt, vdd to the differential output at worst -65.4 dB at 1 kHz over 30 samples (12 dB range), output impedance 2.82 to 441 ohm, slew 49.8 V/us, recovery 138 ns, HD2 at worst -98.8 dBc, input common mode up to 1.05 V (0.85 V at ss_cold), 6.1 pF for 45 degrees at ss_hot_low
   * - M8
     - The wiring file could not be included by pga.spice as planned, because pga.spice is the schematic of the macro and the sign-off's lvs refuses capacitors there, even inside an instantiated subcircuit.
     - serious
     - ``make layout`` adds the capacitors of circuits/pga_wiring.spice inside the network's extraction, which signoff/pga.toml simulates through the network's extracted key. The loop benches and the model bench take it with every other row.
     - the whole run of signoff/pga.toml (pm_dm 60.4 deg at ss_hot_low, 0.2 deg below the run without the wiring)
   * - M9
     - Once ``make layout`` drew the macro and the wired netlist, the bypassed RF unit and the transposed R1 stopped the fault builds, which is no catch.
     - serious
     - Each fault builds only what its check reads: the network's GDS, the network's extraction with the wiring, or the core's GDS.
     - the faults check of the whole run: bypassed_rf_unit by lvs, transposed_r1 by function at five corners (1.46 to 1.69 dB), vbp_pullup_on_vbpc by off_current at five corners
   * - M10
     - Magic's LEF gave the macro's pins no DIRECTION or USE, because ports read from GDS labels carry neither, so the LEF could not agree with the symbol and the stub.
     - minor
     - The LEF script sets each port's class and use before lef write.
     - tests/test_views.py, which fails when the subcircuit, the LEF, the symbol and the stub differ in a pin's name, order or direction
   * - M11
     - The ratings said every device stays inside the kit's range; an ena edge takes some beyond it.
     - minor
     - The ratings section says so.
     - none: no run of the project reads device voltages during an ena edge
