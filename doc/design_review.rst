Design review
=============

The architecture was read against the specification by reviewers who had no part in it. Each finding below was worked as a concrete case, and the plan was changed before any circuit was drawn. The table keeps the failing case, its severity, what was changed and the run that now covers it, with the figure of the last whole sign-off run on the schematic. A second reading of the plan added the last two cases.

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
     - hd3 at every corner (-91.2 dBc at ss_hot) and ``make hd3-halving`` (12.9 dB drop at tt). The model row is pending until the model exists.
   * - 2
     - At ff_cold, 1.9 V, low capacitors and in the 0 dB range the phase margin was about 50 degrees with 2 x 250 uA in stage 2, because gm1 and the GBW rise faster than the non-dominant pole.
     - serious
     - Stage 2 runs at 2 x 400 uA for gm2 near 3 mS, with the non-dominant pole at least three times and the folding pole at least six times the crossover at ff_cold, Rz above 1/gm2, and the input node taken from the real pair with CF across RF.
     - dm_loop in both ranges at every corner, reporting the worse (67.8 degrees at ff_cold). The ff crossing with high resistors is not run yet.
   * - 3
     - At power-up in the 0 dB range at ss_cold with both outputs near vdd, the virtual ground sits near 1.1 V and cuts off the pair. The sinks pull both stage 1 outputs low and the amplifier latches with its outputs at vdd.
     - serious
     - The CMFB-controlled load can source the whole sink current less the fixed load, plus 50 uA per side, at every corner.
     - startup in both ranges at every corner, with runs that release both outputs from vdd and from vss (all settled within 1 us). The sf crossing is not run yet.
   * - 4
     - At ss_cold the stage 1 common-mode current imbalance divided by the CMFB transconductance gives 27 mV to 70 mV of output common-mode error with small bias references, and the error pair drains had about 0.05 V of room with pfet_01v8 loads.
     - serious
     - Gcm of at least 0.3 mS per side, an imbalance of at most 3 uA in the worst sample, references of at least 10 um2, the tail reference at L of 2 um, and pfet_01v8_lvt error-pair loads with 0.15 V of room.
     - vocm with 30 mismatch samples in both ranges at every corner (15.9 mV worst at ss_cold), printing the error pair drain-source voltage and the controlled-load current
   * - 5
     - At ss, 85 C, 1.7 V with low resistors the 12 dB gain was 0.37 dB low, because the switch resistance rises while R1 and RF fall and only the input path had a switch.
     - serious
     - An always-on gate SF in series with RF at the virtual ground, S12 four times as wide as S0 and SF, RF = 4 (R1 + 200) and R2 = 3 (R1 + 200), so the switch resistance cancels in the ratio.
     - function in both ranges at every corner (0.119 dB worst at ss_cold). The crossings with low and high resistors are not run yet.
   * - 6
     - One PMOS bias voltage was planned for the pfet_01v8_lvt tail and the pfet_01v8 loads. The lvt device at a regular-threshold gate voltage carries several times its current.
     - serious
     - Only the pair is lvt in the input stage. The tail is pfet_01v8, and every current source is mirrored from a reference of its own type and length.
     - startup at every corner, which prints each device's margin over its saturation voltage, its current and its gm/ID
   * - 7
     - Noise at ss_hot came to about 57 uV against the 60 uV row, with OTA thermal noise near 24 uV and flicker noise from short folding sinks near 44 uV.
     - serious
     - The noise budget is taken at ss_hot with a noise gain of 1.25, folding sinks of L 2 um or more at gm/ID near 8, and a pair area of at least 20 um2 per device.
     - noise at every corner (43.4 uV at ss_hot), with the poly resistor contribution printed from the same run
   * - 8
     - At the slow corners the stage 1 sources and the folding node sat at the edge of saturation, so gain and noise could collapse at ss_cold.
     - minor
     - A folding node budget of 0.25 V to 0.35 V, every device 50 mV above its saturation voltage at every corner, and lvt PMOS cascodes.
     - startup margin print at every corner (69 mV least, at ff_cold)
   * - 9
     - The plan did not say which configuration judges the drawn core, so a layout fault could pass unseen.
     - minor
     - Once drawn, pga_ota replaces its four children as the listed cell and gets a configuration of kind analog of its own with the open-loop gain row.
     - not built yet, listed in signoff/pending with the layout and its fault
   * - 10
     - The gain error and the model HD3 difference have only an upper limit. A signed error passes any result of the wrong sign (a 12 dB range that gives -20 dB reads -32 dB against a 0.3 dB limit).
     - serious
     - The function bench reports the larger absolute error of the two ranges. The model difference will be absolute as well.
     - pytest of the gain-error measurement with errors of each sign. The model figure is pending with the model.
   * - 11
     - A balanced CMFB error pair with 40 uA branches cannot supply the start-up current. At most twice the balance current reaches stage 1, about 80 uA per side, against the 140 uA that the CMFB range needs.
     - serious
     - The error pair has unequal widths at equal current density (1 to 6), and the small side feeds the mirror, so the controlled load reaches seven times its balance current. The fixed load is 20 uA per side.
     - startup from each rail at every corner and at the sf and fs crossings at -40 C and 1.7 V, and vocm. A DC sweep of the CMFB with five controlled loads gave Gcm of 0.39 mS per side at tt.
