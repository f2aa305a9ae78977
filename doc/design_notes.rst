Design notes
============

Each note below records a failure met while the first cut, the drawn core, the model and then the second cut of the core, the drawn network and the model repairs were built, with its cause and the fix. In the notes up to Controlled-load range, figures come from ``signoff sim signoff/pga.toml BENCH --corner CORNER`` on the schematic, before the core was drawn, unless a note names a scratch bench, which is a block bench with ideal stand-ins for the blocks around it and is not kept in the project. The later notes name their runs and say whether each figure comes from the schematic or the extracted core.

Common-mode loop read as positive feedback
------------------------------------------

The first cm_loop bench opened the loop at vcmfb and returned a loop gain of -800 at low frequency. The common-mode loop has a second path, from the outputs through RF to the pair's common mode, which moves the tail node and so the tail current through its output conductance. With the CMFB path opened, this inner path alone has a loop gain above one, so the single break at vcmfb sees an inverted loop. The amplifier itself is stable, because the CMFB path is about a thousand times stronger. The probe was moved to the stage 2 outputs, where both paths pass, and the injection is common mode on both sides.

Common-mode phase margin
------------------------

With the CMFB diode unit U at W 2 and L 1 um, the common-mode phase margin was 37 degrees at tt. The vcmfb node (one diode at 4 uA driving eleven gates) put a pole at the common-mode crossover near 25 MHz. The fix was U at L 0.5 um, 200 fF instead of 100 fF across each sense resistor, and a CMFB of twice the current (two diodes, an error pair of 2 to 12 units and an 8-unit tail), which raises the diode transconductance at the same Gcm. The margin is now 62 degrees at tt and 59 degrees at ff_cold.

Output common-mode offset
-------------------------

The output common mode sat 4.8 mV above vcm at tt and 12.5 mV at ss_cold with no mismatch. The CMFB tail units ran 6.6 uA instead of 7 uA, because their drains sit at 0.37 V while their reference is diode connected, and the controlled loads carry about 4 % less than the diode that they mirror, because of their lower source-drain voltage. The error pair was displaced to make up the difference. The tail units were widened from 4 um to 4.4 um, which leaves -0.9 mV at tt and 7.2 mV at ss_cold. The worst of 30 mismatch samples is 15.9 mV at ss_cold.

Broken model bin
----------------

An nfet_01v8 of W 6 um and L 1 um in three fingers fell into a bin of the kit that stops ngspice with "Vsat at current temperature is not positive". The device was moved to W 12 um, which lies in the next bin.

Mirror ratios and finger width
------------------------------

The kit bins by total width and its current per um depends on finger width. A pfet_01v8 load in 10 um fingers carried 353 uA against the 400 uA of a 4 um-finger reference at the same vbp, and a 2 um finger carries about 10 % more per um than a 4 um finger. Every reference now shares its mirrors' bin and finger width, and every vbp device uses 4 um fingers.

Folding node and load headroom
------------------------------

The folding nodes first sat at 0.27 V, 43 mV above the sinks' saturation voltage. The vbnc diode was lengthened from L 4 to L 5 um, which raised them to 0.31 V. A PMOS cascode at L 0.5 um left the stage 1 output resistance near 3.7 Mohm on the PMOS side, and at L 1 um the loads fell to 0.35 V source-drain. The vbpc diode was lengthened from L 2 to L 3 um, which restored 0.46 V.

Stage 1 transconductance and output resistance
----------------------------------------------

Stage 1 gives 0.82 mS against the 1 mS of the plan, because about 10 % of the pair current is lost at the folding node to the low output resistance of the L 0.35 um pair, and its output resistance is 1.7 Mohm, limited on the NMOS side by the same pair. A wider pair gained little gm/ID and added input capacitance. This is not fixed. The open-loop gain is still 86 dB at ss_hot, and the unity-gain frequency is 73 MHz at tt instead of 100 MHz.

Range switch overdrive
----------------------

The plan asks for 0.35 V of NMOS overdrive in the switches at the 0.70 V common mode of the 0 dB range. The scratch bench of the network gave 0.43 V at tt but 0.34 V at ss_hot and 0.22 V at ss_cold, which vdd and the lvt threshold with body effect set, not the size. This stays open. The gain ratio still holds, because SF and S0 change together, and the function row is met at every corner (0.119 dB at ss_cold).

A two-finger lvt switch NMOS reported a threshold of 0.80 V against 0.67 V for one finger of the same conductance in the network scratch bench, so the switches are single-finger devices of W 6 um.

Switch size and gain error
--------------------------

The first switches (W 3 um, about 450 ohm) gave a 0 dB gain error of +0.076 dB at ss, 85 C in the network scratch bench. SF and S0 carry the bias current of the network in opposite directions, so their resistances differ in proportion to their drain-source voltage over their overdrive, and the error grows with the square of the switch resistance. The NMOS width was doubled and the PMOS cut to W 1 um to keep the load on xp.

Source resistor against the poly
--------------------------------

The 12 dB gain moves by about 0.1 dB over the resistor corners, because the 200 ohm bench source does not track the poly. Extra resistor heads in RF and R2 were tried as a stand-in for the fixed 200 ohm, but the kit's head resistance follows the resistor corner almost as closely as the body, so only the temperature tracking improved. The unit structure was kept.

Gcm at ss_hot
-------------

With an error pair unit of W 8 um, Gcm came to 0.283 mS at ss_hot in the CMFB scratch bench, under the 0.3 mS of the plan. The unit was widened to W 16 um, which gives 0.344 mS at tt and 0.298 mS at ss_hot, because the pair is in weak inversion and near its gm/ID ceiling. The CMFB of twice the current keeps this per-unit figure.

Controlled-load range
---------------------

In the CMFB scratch bench the five controlled loads of one side reached 110 to 117 uA with the sense node at vdd and 0.4 V across them, short of the 120 uA of the plan, because the units enter triode at that current. The startup bench still releases both outputs from vdd and from vss within 60 ns at every corner, because the lvt pair with its body on its source keeps conducting with the outputs at vdd (48 uA at ss_cold in the startup operating point), so the sinks never face the loads alone.

Open items at the crossings
---------------------------

Three figures of the first landing stay below their plan, and the Crossings page (``make crossings`` at commit 0d8923c, every run on the extracted core with the schematic network) shows each to be harmless at the ten crossings:

- Stage 1 gives 0.82 mS against 1 mS. The open-loop gain is at least 81.3 dB (fs_hot) against the 74 dB row, and the differential phase margin at least 56.1 degrees (ss_hot_low) against 55 degrees; the lower gm1 lowers the crossover, so it costs bandwidth, and both ranges keep at least 9.7 MHz (ff_hot_high) against 5 MHz.
- The switch NMOS has 0.22 V of overdrive at ss_cold against 0.35 V. The gain error is at most 0.121 dB at the crossings (ff_cold_high) and 0.119 dB at ss_cold_high, against 0.3 dB, because SF and S0 move together.
- The controlled loads reach 110 to 117 uA per side against 120 uA. Start-up from either rail settles within 1.02 us at every crossing (sf_cold) against 10 us, because the pair keeps conducting with the outputs at vdd.

None of the three is mended; each is printed again at the next ``make crossings``.

Common-mode phase margin on the extraction
-------------------------------------------

The first extraction of the drawn core gave pm_cm of 51.2 degrees at ff_cold against 59.3 degrees on the schematic (``signoff sim signoff/pga.toml cm_loop --corner ff_cold``). Zeroing the wiring capacitance of one net at a time in a copy of that run's netlist pointed at vcmfb, which carried 84 fF of wiring against the 30 fF of the schematic estimate: its tracks ran from the centre of two rows out to a side trunk, beside the tracks of the CMFB load and vbpc. vcmfb now runs up the axis of the core, which left 38 fF and 56.7 degrees, and the CMFB rows were moved next to each other, the error pair under the tail row and the CMFB loads with the controlled loads just above it, with the input pair below them. The same run now gives 57.9 degrees, 1.4 degrees under the schematic, with 30 fF left on vcmfb. With the probe at the core's ports and the core's estimated wire loads removed, the schematic itself now gives 63.3 degrees at ff_cold (the same command with ``--schematic``), 4.0 degrees above the 59.3 degrees of the first landing; the estimated loads went when the core was drawn, and the extraction carries the drawn wiring in their place.

Contacts of the generated resistors
-----------------------------------

The first DRC of the core (``signoff run signoff/pga_ota.toml --only drc,lvs``) failed with 264 mcon spacing errors, 4 metal 3 area errors and off-grid vias. Magic's 1p41 resistor already has contacts at its ends, but its metal 1 is narrower than its li, so the layout script took the ends for bare li and added a second grid of contacts at another pitch; an end with contacts is now taken as contacted. The via stack from a resistor end to the top plate of its capacitor left a metal 3 pad of 0.16 um2, now 0.24 um2. The snake resistor's ends are centred off the 5 nm grid, so the strap and its leads are placed on a 10 nm grid.

Characterisation under the sign-off's compatibility mode
--------------------------------------------------------

The model's first characterisation traced the stage 2 transfer with a DC sweep of the input. The sign-off runs ngspice in its HSPICE compatibility mode, and in that mode every point of the sweep started again with gmin stepping, so one sweep of 201 points took 3.5 minutes at tt against 20 seconds outside that mode. The transfer is now traced by a transient ramp of the input, up and back down over 400 us with the loop closed by the network. The capacitive currents of the two halves are equal and opposite, so they cancel in the least-squares fit, and the six traces take about a minute.

Stage 2 law of one variable
---------------------------

The first law was a fifth-order polynomial of the stage 1 swing u with a linear output conductance, fitted from a trace with the network alone and one with an added 4 kohm load. The model bench gave -103.9 dBc against -97.0 dBc on the transistors at tt, 7.0 dB apart (``signoff sim signoff/pga.toml model --corner tt``). The law left 2.8e-7 A rms over the traces, the same order as the cubic current at 1 Vppd, because the stage 2 current also bends with the output swing v through the output conductance of both devices. The law is now a cubic in u and v with its cross terms, fitted from six traces (no added load and 4 kohm, each with -40, 0 and +40 uA pushed into the outputs), which spread the operating points off the line of a single load. It leaves 3.1e-8 A rms, and the cubic term in v carries most of the third-order current along the line of the network load.

Folding of the cubic law
------------------------

With the two-variable law, the HD3 transient of the model stopped at 20 ns with "Timestep too small". A quadratic coefficient of 5.3e-3 A/V2 against a transconductance of 2.9 mS gives the law a second root near u = -0.5 V, where the slope of stage 2 is negative, and the operating-point search settled there. The law now holds only over the range of u and v that the traces covered, and is continued along its tangent plane outside it, so the slope keeps its sign.

Stage 1 capacitance and the Miller capacitor
--------------------------------------------

Fitted to the responses under input drive alone, the model gave c_stage1 of 2.3 pF and c_miller of 2.2 pF, and -91.1 dBc against -97.0 dBc at tt in a scratch run of the same bench. The input-to-output response fixes gm_stage1 over c_miller well but the split of the stage 1 node capacitance between c_stage1 and c_miller only weakly, and that split sets how much of the output swing the Miller capacitor returns to the stage 2 input, which is the local loop that linearises stage 2. The AC characterisation now also pushes a current into the outputs and fits the output impedance of the core and the stage 1 swing per volt of output. The fit gives c_stage1 of 0.48 pF and c_miller of 1.97 pF, and the model row reads 1.8 dB at tt, between 1.6 dB (ff_cold) and 2.3 dB (ss_cold) over the four corners, the model being the more distorted at each (``signoff sim signoff/pga.toml model`` before the model was committed).

Locked limits of the network missing
------------------------------------

``signoff run signoff/pga_ota.toml`` at commit f9d8ccb ended with SIGNOFF FAIL on its lock check, because the lock had gained the network's limits and the project held no copy of them. The copy was made with ``rsync -rl --exclude pending ../shared/lock/ .`` before any other change, and the lock check passes again.

Second cut of the core: rule errors
-----------------------------------

The first DRC of the redrawn core (``signoff run signoff/pga_ota.toml --only drc,lvs``) reported off-grid vias and contacts, metal 1 notches between the via1 pads of the straps and the source columns, a wide-metal-1 spacing error and capm.2b_a. The strap centres were fractions of their half width, the dummies carried solid plates over their 4 um fingers, and a metal 3 trunk passed within 1.2 um of a MIM bottom plate. Every coordinate is now snapped to the 5 nm grid, the strap metal 1 is 0.32 um tall so that it holds the via1 pads, the dummies are tied across the top of their diffusion only, and a 2 um gap is left under the passive strip. Magic's LU.3 then flagged the input pair, whose 15 um fingers reached more than 15 um from the only n-tap, and an upper strapped tap strip above the gate tracks cleared it.

vcmfb over its wiring budget
----------------------------

The first extraction of the second cut carried 42.6 fF on vcmfb against the 40 fF of the plan, because its gate tracks ran the full width of their rows. They now span only their pins and the axis, which leaves 26.0 fF with nothing measurable to either stage 1 output (doc/layout/pga_ota_wiring.csv).

Source drops of the stage 2 NMOS
--------------------------------

With ABBA units of two fingers, the mean source drops of xmnp and xmnn were 24 uV apart in the table of ``make layout-table``, a second-order difference of the curved drop between two straps. The devices are now drawn as single-finger units in the order N M M N M N N M with an inner pair of straps, which leaves 6 uV.

Stage 1 outputs against the rails
---------------------------------

o1p and o1n carried 1.63 fF of different wiring, because the gate track of o1n lay beside the vss rail of the sinks row while o1p lay beside a bias line. A vbnc track on each side of the stage 2 gate channel makes the neighbours of both alike, and the difference is now 0.21 fF.

Sense nets joined in the metrics
--------------------------------

The first rail table merged sensep and sensen, because the connectivity of the metrics script conducted through the poly of the sense resistors. Only poly that crosses diffusion is now taken as a conductor, so the gates conduct and the resistor bodies do not.

Network array channels
----------------------

In the first draw of the network, layout/pga_feedback.py stopped with "r2p6 and r2p4 meet on track 5 of channel 1", because links that overlap in x had been put on one track. The track lists were packed again from the spans of the links, with 7, 7 and 4 tracks in the three channels. A string of nine units always ends in a different channel from the one where it starts, so one end of R2 on each side lands in the middle or top channel, and metal 3 risers beside the array bring tapp, tapn and endn down to the bottom channel. That keeps the R2 and RF centroids of each side together.

Tap contacts of the network
---------------------------

The first DRC of the network (``signoff run signoff/pga_feedback.toml --only drc,lvs``) gave 346 ct.2 errors in KLayout's deck and 701 mcon.2 errors in Magic's rules, because the tap strips put their mcons on the 0.34 um pitch of the licons. The mcons now sit on a 0.36 um pitch, and both decks report no error.

Output capacitance of the model
-------------------------------

A free AC fit ran c_stage2 to 8.8e-25 F at ss_cold on the extraction of commit f9d8ccb, because the small output-node capacitance hides beside the 2 pF load and the Miller path. It is now read from the extracted output node (0.123 pF), and every fitted value is held to a range, with a clear error naming any value outside it. r_zero and c_miller fit to values far from the drawn 820 ohm and 1.6 pF, so they are named r_zero_effective and c_miller_effective.

Fit window of the stage 2 law
-----------------------------

Fitted over 0.35 V a side, the cubic took in the start of the output limit, which moved the coefficients that set HD3 at 1 Vppd. Over 0.30 V a side, with the limit fitted separately beyond it, the model row went from 1.78, 2.26, 2.05 and 1.58 dB to 1.24, 1.64, 1.23 and 1.22 dB at tt, ss_cold, ss_hot and ff_cold (``signoff sim signoff/pga.toml model`` at each corner, extracted core of commit e2eeff5 with the schematic network).

Output limits of the model
--------------------------

A first limit term, an exponential in the output added to the law, let the model swing to 1.814 V on a 1.8 V supply at 4 Vppd (tt), and to -0.012 V at ss_cold, because the tangent of the law let stage 2 source about 2 mA. The law's sinking current is now floored at zero, stage 2 sources no more than a fitted pull-up current, and each limit takes a share of a device's current, referred to its rail. The outputs then clip at 0.035 V and 1.764 V at tt, against 0.04 V and 1.76 V on the transistors. A sign slip in the first fit of the upper limit drove its scale to 1e-15 at ss_cold and ff_cold, where the new range check refused it, which is how it was found.

Stale model parameters
----------------------

ngspice accepts a .model line with a parameter that the loaded OSDI model does not have and only prints a warning, so a card run against an older compiled model ran with defaults. The model runs now fail on that warning. OpenVAF also reserves the word pullup, so the parameter is named stage2_pullup_current.

Parallel scales of the HD3 sweep
--------------------------------

``signoff sim ... --at scale=a,b`` runs the scales side by side, two ngspice processes at once, so ``make hd3-sweep`` now runs one scale a call.

Layout table that changed from run to run
-----------------------------------------

The first ``.ci/run`` of the second cut, on a fresh clone with an empty HOME, ended with SIGNOFF FAIL in signoff/pga_ota.toml, because its rebuilt check found the layout table different from the committed one. No figure differed. Some rail junctions were named at 118.53 um instead of 118.52 um, and so sorted elsewhere, because each junction's centre was a float sum of its via centres in the order that the layout database gave them, and a centre that lies on a rounding tie fell on either side of it. The centre is now summed in whole nanometres over the cuts sorted by place, and the table came out the same under both Python versions of the machine and under several hash seeds. The committed table was made again, with the same figures.

Phase margin lost to the drawn wiring
-------------------------------------

Once both blocks were drawn, the differential loop had 55.5 degrees at ss_hot_low against 61.8 degrees on the schematic, and the common-mode loop 52.5 degrees at ff_hot_low. ``python3 -m pga.wiring_cost`` took the dm_loop run at ss_hot_low and the cm_loop run at ff_hot_low of ``signoff run signoff/pga.toml`` at commit cecf484 (the drawn blocks of commit 5991995, nulling resistor 820 ohm), took out every extracted capacitor of one group of nets at a time and ran the same deck again. The table gives the 0 dB margin with each group freed and what that wins, in degrees.

================================  ======  =============  ======  =============
Nets freed of their wiring        pm_dm   won at         pm_cm   won at
                                          ss_hot_low             ff_hot_low
================================  ======  =============  ======  =============
none                              55.51                  52.46
fold_p, fold_n                    58.97   3.46           52.01   -0.45
xp, xn                            57.54   2.04           52.28   -0.17
stage 1 tail                      57.42   1.92           55.04   2.58
o1p, o1n                          56.11   0.60           52.40   -0.06
load_p, load_n                    55.42   -0.09          53.63   1.17
vcmfb                             55.52   0.01           56.21   3.76
CMFB sense                        55.57   0.06           53.68   1.23
voutp, voutn                      54.64   -0.87          52.69   0.24
zp, zn                            54.28   -1.23          51.35   -1.10
================================  ======  =============  ======  =============

The folding nodes carry 197 fF of wiring, 91 fF of it to the stage 1 tail along the interleaved drain and source columns of the input pair, and the tail carries 223 fF to vss, most of it the well of the pair, which is tied to the tail and has no counterpart in the schematic. Both lower the folding pole, which costs the differential loop most. The common-mode loop loses most on vcmfb and the tail. Freeing the outputs or zp and zn lowers both margins, so their wiring was left as it is.

The nulling resistor was lengthened from 2.35 um (820 ohm) to 4 um (1.2 kohm at tt), which moves its left-half-plane zero below the output pole and wins back both losses without a layout change. In a copy of the same runs with only that resistor changed, pm_dm went to 57.4, 58.8, 60.3 and 63.1 degrees at ss_hot_low for 3, 3.5, 4 and 5 um, and pm_cm at ff_hot_low to 53.9, 55.0, 56.2 and 58.4 degrees, with no corner losing margin. With 4 um drawn, ``signoff sim signoff/pga.toml dm_loop --corner ss_hot_low`` gives 60.3 degrees with a 20.0 dB gain margin, and cm_loop at ff_hot_low gives 56.2 degrees. The margin goals of signoff/pga.toml (58 and 53 degrees) hold these gains. A longer resistor raises the loop gain above the zero towards gm1 Rz times the feedback factor, so the phase-margin measurement now fails on a second unity crossing, and none was found.

The model bench failed at ss_hot_low and ff_hot_low before the change, because the AC fit ran r_zero_effective to about 1e-8 ohm. With the zero inside the fitted band, the fit gives 201 ohm at ss_hot_low and the model row reads 0.82 dB there and 0.90 dB at ff_hot_low (``signoff sim signoff/pga.toml model``).

Input offset of the drawn network
---------------------------------

On 30 fixed-seed samples at tt in the 12 dB range, the output offset sigma read 7.0 mV with the core extracted and the network schematic (commit f9d8ccb) and 10.6 mV with both extracted (commit de256f5). Three runs of ``signoff sim ... vocm --corner tt --samples 300`` on the extracted core of commit 6cafa7e separate the causes:

==========================================================  ================  ================
Run                                                         Output, 12 dB     Input referred
==========================================================  ================  ================
network schematic (scratch configuration without its GDS)   8.86 mV           2.22 mV
network extracted (signoff/pga.toml)                        8.81 mV           2.20 mV
network extracted, input common mode at 0.9 V (no DC
current through the network, scratch copy of the deck)      8.53 mV           2.13 mV
==========================================================  ================  ================

The drawn network adds no offset. The 7.0 and 10.6 mV were two sets of 30 draws, and the extraction changes the order of the network's devices and so which draws they take, while a sigma from 30 samples spreads by about 13 %. The DC current from the output common mode to the input common mode turns the mismatch of RF and R1 into about 2.2 mV at the output (the root of the difference of squares of the second and third rows). The rest is the core's own mismatch, about 1.7 mV at its input in both ranges (3.47 mV at the output in the 0 dB range of the second run, where the noise gain is 2). The offset was not reduced in this cut.

Enable: supply current of the off state
---------------------------------------

With the default trapezoidal integration, the vdd current of the off_current testbench swung by 1.3 uA about its mean in the off state, larger than the 1 uA row itself, although the circuit only leaks nanoamperes. The testbench now integrates with gear and a relative tolerance of 1e-5, and the current reads 2.5 nA at tt and 121 nA at ff_hot_low on the schematic (``signoff sim signoff/pga.toml off_current --schematic`` at each corner).

Enable: release order of the cascode lines
------------------------------------------

A scratch copy of the wake-up testbench at tt released vbpc 200 ns after vbp. vbp then ran to 14 mV, because xload_cas was still off and the loop through xload_ref was open, every stage 2 load turned hard on, one output reached 1.71 V and the vdd current peaked at 5.09 mA, over the 5 mA budget. The pull-ups of vbtail, vbp and vbpc now release on the ena edge and the pull-downs of vbn, vbnc and vbcm one inverter later, together with the iref shunt. No bias current flows until iref has charged, about 60 ns after the edge, so each cascode line is released no later than its main line. At ss_cold vbp then bottoms at 0.346 V against its final 0.349 V, and the peak vdd current is the running current (1.13 mA at tt on the schematic).

The first wake-up deck looped over its cases with ``if $run eq range``, which ngspice compared against the vector range and not the word, so one case ran twice. The four cases are now written out one after another.

Enable: load on the sensitive nodes
-----------------------------------

With W 1 um off devices on vcmfb and on o1p and o1n, cm_loop lost 0.074 degrees at ff_hot_low on the schematic. At the minimum width of 0.42 um the loss is 0.034 degrees (59.469 to 59.435 degrees, ``signoff sim signoff/pga.toml cm_loop --corner ff_hot_low --schematic``), and dm_loop at ss_hot_low moves by 0.004 degrees.

Third cut of the network: supplies of the decode inverters
----------------------------------------------------------

The first draw of the mirrored switch band failed LVS with vdd shorted to vss. Each decode inverter's nfet source stub ran down and its pfet source stub ran up to the same outer stripe, and they met because the vss track lay below the vdd track in the drain channel. vdd is now the lowest drain track and vss the highest. The centres of the unit ends also fell on 2.5 nm, which gave off-grid and via1 width errors at the jumper landings, so every coordinate is snapped to the 5 nm grid.

Third cut of the core: guard ring straps and the controlled loads
-----------------------------------------------------------------

The first tie of the pair's guard ring ran every vss strap up to the top of the ring, across the pair, which added about 1 fF to each folding node. Only the outer straps now reach the top side. The first two-row placement of the controlled loads took the upper row's tracks out to the side trunks, which added 8 fF to each stage 1 load node. A metal 3 riser on each side joins the upper row to the row below, which leaves 2 fF more than the one-row placement. Two via2 at every trunk junction needed a trunk pitch of 1.0 um instead of 0.9 um.

Common-mode glitch at the range edge
------------------------------------

The mirrored switch band of the third cut did not lower the common-mode glitch of the settling record. At tt the extracted amplifier gives 8.2 mV (0 dB to 12 dB) and 6.8 mV (12 dB to 0 dB) in ``make settling`` at commit 55cfd14, against 7.5 and 6.5 mV at commit 5991995, while the network's switch nodes now match within 0.01 fF and the coupling of xp and xn to the range lines within 0.02 fF. The same record changed the nulling resistor and added the enable devices, so the difference has more than one cause, and it was not traced further. The glitch stays far inside the 25 mV band of the output common mode.

Macro: the first landing of voutn
---------------------------------

The first draw of the macro failed LVS with voutp shorted to voutn. voutn landed at the height of the core's voutp track, which runs out to x = 29.7 um, and the landing crossed it. voutn now lands on a track of its own at y = 12.0 um.

Macro: xp and xn on metal 3
---------------------------

The first runs of xp and xn from the network up to the input pair were metal 3 over the whole height of the core, and each took 14.9 fF between the blocks against the budget of 15 fF, most of it coupling to the core's metal 2 tracks below. They now pass under the core's vss bus on metal 3 and cross the rows on metal 4, which gives 9.51 and 9.54 fF on the extracted macro (``make check-macro-wiring`` at commit 59c26cf).

Macro: fill blocks
------------------

Drawing the kit's fill-block layers over the whole outline, so that a fill tool would keep out, made Magic's extraction lose every res_high_po of the network, and the LEF's obstructions broke into about 900 rectangles. The layers were removed. The LEF instead obstructs every metal over the whole outline through Magic's OBS_BBOX property, and no fill is drawn in the macro.

Macro: the wiring between the blocks in the sign-off netlist
------------------------------------------------------------

The plan put the wiring between the blocks into circuits/pga.spice as capacitors, so that every bench of signoff/pga.toml would see it. The sign-off's lvs refuses a schematic that holds capacitors, even inside an instantiated subcircuit ("the schematic holds ideal elements, which can't be drawn"), and pga.spice is the schematic of the macro. The capacitors of circuits/pga_wiring.spice are instead added inside the network's extraction by ``make layout`` (``python3 -m pga.wiring attach``), and signoff/pga.toml simulates that netlist through the network's ``extracted`` key. Every row of signoff/pga.toml, the loop benches and the model bench among them, runs with it, and the network fault of signoff/pga.toml rebuilds it from the patched network. The wiring took pm_dm at ss_hot_low from 60.63 to 60.41 degrees (``signoff sim signoff/pga.toml dm_loop --corner ss_hot_low``).

Macro: pin directions in the LEF
--------------------------------

Magic's lef write gave every pin of the macro without a DIRECTION or USE, because ports read from GDS labels carry neither. layout/pga_lef.tcl now sets the class and use of each port before the LEF is written, with the values of the symbol and the Verilog stub, and the views test holds the four views to the same pins, order and directions.

Macromodel: supply coupling
---------------------------

A supply coupling that injected vdd into each output in proportion to vdd alone, and through one lag, missed the core's vdd to output common mode by up to 20 dB between 1 MHz and 10 MHz. The coupling into stage 1 has a band-pass part. vdd is now followed through two lags of one time constant (19 to 23 ns over the cards), and five gains take the step of vdd, vdd less the first lag and the difference of the lags into the stage 1 outputs and the outputs. They are solved by linear least squares for each lag time on a grid. The fit is within 4 % to 7 % RMS, and the tt card gives -65.6, -49.2 and -19.3 dB at 1 kHz, 1 MHz and 10 MHz against -65.5, -49.3 and -19.6 dB on the extracted core (``make model-check``).

Macromodel: the off states
--------------------------

With ena low the first card gave 0 dB from input to output against -1.9 dB on the core, because the core's CMFB sense resistors (two of 50 kohm) stay between the outputs when every bias is off. The model now has sense_resistance between sensep and sensen, fitted from the ena-low hold, and its current is taken out of the stage 2 law before that is fitted.

With iref at zero and ena high the core's outputs are not high impedance. Stage 1 floats up, the stage 2 sinking devices turn fully on and pull both outputs to about 3 mV. The model pulls each output to vss through off_resistance, fitted from that hold (79 ohm at tt, 1.3 kohm at ss_cold), and the pull-down fades out as the reference current reaches a tenth of its fitted value. The core was not run between zero and the full reference current, so that blend is the model's own and not a fit. At ss_cold the model's gain in this state is -21.5 dB against -22.8 dB on the core.

Input common-mode range at ss_cold
----------------------------------

At ss_cold the input common-mode range ends at 0.85 V against 1.05 V at tt (``make integrator``). At 0.9 V HD3 reaches -42.8 dBc. The input pair is a pfet_01v8_lvt pair whose source sits one gate-source voltage above the virtual ground, which in turn sits above the input common mode, so the tail loses its headroom first when the threshold voltages are highest. This was not confirmed by an operating-point run. The mixer's output common mode of 0.5 V leaves 0.35 V of room at the worst corner.

Integrator record: runs named by signoff
----------------------------------------

The first collector of ``make integrator`` did not find the runs of the common-mode sweep, because signoff names the folder of a swept run after the value as it spells it (0 becomes 0.0). The collector now matches each run by its numeric value. The overload check first took the last sample of the output as settled, which let a ringing output pass, and it now requires the output to stay in its band over the last 0.5 us.

Faults built with make layout
-----------------------------

Once ``make layout`` drew the macro and the network's extraction with the wiring, two faults stopped being caught because their builds failed, which is no catch. The bypassed RF unit made ``signoff extract`` of the network refuse the layout while the wired netlist was built, and the transposed R1, which makes the network longer, made the macro's script stop at a network point that had moved ("the network has no m1 at (26.64, 55.44) for vinp"). Each fault now builds only what its check reads: the network's GDS for the lvs fault, the network's extraction with the wiring for the function fault, and the core's GDS for the enable fault.
