Design review
=============

The architecture was read against the specification by reviewers who had no part in it. Each finding below was worked as a concrete case, and the plan was changed before any circuit was drawn. The table keeps the failing case, its severity, what was changed and the run that now covers it. Figures named as sign-off figures come from the whole sign-off run on the schematic that preceded the drawn core; the figures of the run on the extracted core are in the README. A second reading of the plan added cases 10 and 11, and a third reading, of the drawn core and the model, added the cases of the second table.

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
     - A patch applied to a copy, tests/faults/truncated_r2.patch, with the network generated again.
     - the faults check of signoff/pga.toml, which must see spec:function fail; in the ``.ci/run`` of commit 8b9bf4f it failed at all four corners, 0.717 dB to 0.768 dB against 0.3 dB
   * - F2
     - Layout fault: the dummy at the right-hand end of each row takes the nets of the device beside it.
     - planted
     - A patch to the layout script applied to a copy, tests/faults/live_dummy.patch, with the core drawn again by ``make layout``; lvs reports the widened devices.
     - the faults check of signoff/pga_ota.toml, which must see lvs fail; in the ``.ci/run`` of commit 8b9bf4f lvs found xpair_p at W 630 um against 600 um, and other devices widened alike
   * - F3
     - Second circuit fault: the cubic term of the stage 2 law in the output swing, which carries most of the third-order current along the network load, is entered in the model with a minus sign.
     - planted
     - A patch to the model applied to a copy, tests/faults/flipped_cubic.patch, with the model compiled again by ``make model``. The core and its fit are unchanged, so only the model moves.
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
     - None; the difference is in every figure taken on the extraction.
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
