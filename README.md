# wanrx-baseband-pga

wanrx-baseband-pga is a fully differential baseband programmable-gain amplifier for the receive chain of a sub-GHz wide-area-network radio. It sits between the passive mixer and the SAR ADC driver, is built on SKY130 1.8 V devices, and has two closed-loop ranges, 0 dB and 12 dB, chosen by a static pin, and an enable pin that turns every bias current off. Its main figure is the third harmonic at 1 Vppd output. The IP contains no synthesised logic. The range pin is decoded by two transistor-level inverters inside the feedback network, so the project has no logic flow and no logic fault.

A two-stage Miller OTA is closed by a res_high_po network. Stage 1 is a folded cascode with a pfet_01v8_lvt input pair, sized by the gm/ID method: the pair runs at gm/ID near 18 for transconductance and noise, the folding sinks and loads at gm/ID near 7 with long channels for output resistance and low flicker noise. Stage 2 is an NMOS common-source stage with a PMOS current-source load and a Miller capacitor with nulling resistor on each side. A continuous-time CMFB senses the output common mode through resistors and steers part of the stage 1 load current through an error pair of unequal widths. The range switches are transmission gates at the virtual ground, and an always-on gate in series with each feedback resistor cancels their resistance in the gain ratio.

## Block diagram

```
          200 ohm (source)     R1       tap      R2
 vinp ────/\/\/──────────────/\/\/──────┬──────/\/\/──────┐
                                        │                 │
                                  S12 ══╪══ (range = 1)   ╪══ S0 (range = 0)
                                        │                 │
                                        └────────┬────────┘
                                                 │ xp, virtual ground
                     ┌───────────────────────────┴──┐
        bias ───────►│ stage 1        stage 2       │──┬── voutp ── 2 pF
                     │ folded         common source │  │
        vcmfb ──────►│ cascode        Cc, Rz        │  RF, CF and SF back to xp
                     └──────────────────────────────┘
        CMFB: sense resistors on voutp and voutn, error pair against vcm, vcmfb to stage 1
        (the n side is the mirror image)
```

| Block | File | Contents |
|---|---|---|
| bias | circuits/pga_bias.spice | iref master, one reference for each device type and length, wide-swing cascode voltages, the enable inverter, the iref shunt and the off devices of every bias line |
| stage 1 | circuits/pga_stage1.spice | pfet_01v8 tail, pfet_01v8_lvt pair, nfet_01v8 sinks and cascodes, pfet_01v8_lvt cascodes, fixed and CMFB-controlled loads |
| stage 2 | circuits/pga_stage2.spice | nfet_01v8 common-source devices, pfet_01v8 loads, MIM Cc with res_high_po Rz, off devices of o1p and o1n |
| CMFB | circuits/pga_cmfb.spice | res_high_po sense with MIM bypass, nfet_01v8_lvt error pair (2 to 12 units), pfet_01v8_lvt diodes, off device of vcmfb |
| network | circuits/pga_feedback.spice | R1, R2, RF and CF per side, S12, S0 and SF, range decode (typed out by circuits/pga_feedback.py), drawn by layout/pga_feedback.py |
| OTA | circuits/pga_ota.spice | bias, both stages and CMFB, drawn by layout/pga_ota.py |
| PGA | circuits/pga.spice | OTA and network |

## Drawn blocks

Both blocks of the amplifier are drawn with klayout.db, each by one script that reads W, L, fingers and resistor lengths from its circuit files, so a size changed in circuits/ reaches the layout at the next `make layout`. A third script, layout/pga.py, places both GDS in the macro and wires them. Each row of a floorplan is a placement string with a legend of its letters, and the script stops when the finger or unit counts of a string differ from the circuit. The resistors and MIM capacitors are drawn by the kit's Magic generators and placed by the scripts. Every port of a block is labelled on metal in its top cell, and every port of the macro is a pin on its edge.

| Block | Script | Area | Configuration of its own |
|---|---|---|---|
| OTA core (pga_ota) | layout/pga_ota.py | 20,028 um2 | signoff/pga_ota.toml: DRC, LVS, the open-loop gain row on the extraction, the layout table, two layout faults |
| feedback network (pga_feedback) | layout/pga_feedback.py | 3,930 um2 | signoff/pga_feedback.toml: DRC, LVS, the gain-error row on the extracted network around the schematic OTA, one layout fault |
| macro (pga), both blocks and the wiring between them | layout/pga.py | 28,800 um2 | signoff/pga_macro.toml: DRC, LVS, the LEF, the HD3 row and the bandwidth and gain-error rows on the whole macro's extraction, the LEF and the wiring file as rebuilt views, one layout fault |

The areas are pga_ota.area_um2, pga_feedback.area_um2 and pga.area_um2 of the whole runs of `make signoff` at commit 1d2ba55 (doc/records/signoff_runs.csv).

### OTA core

![The drawn OTA core](doc/pga_ota_layout.png)

From the bottom, the rows are: stage 2 NMOS with the NMOS cascodes, two rows of folding sinks, the NMOS bias, the CMFB tail, the CMFB error pair, the input pair in its guard ring, the tail current source, the CMFB and controlled loads, the PMOS cascodes and two rows of stage 2 PMOS with the fixed loads, and above them the strip of passives (the CMFB sense capacitors and resistors at the centre, then the nulling resistors and Miller capacitors on each side). Every matched pair is common-centroid about the axis of the core, an odd unit sits on the axis, and each reference sits beside its mirrors at the centre. Each row has a dummy at each end tied to its body. The five controlled loads of each side lie in two cross-coupled rows whose centroids coincide on the axis. The input pair is in its own well, tied to the tail, inside a guard ring that is contacted, strapped and tied to vss on all four sides, and every tap strip is strapped in metal 1 along its length. The 13 enable devices stand outside the dummies of four rows, each beside the lines that it holds: the o1p and o1n pull-downs mirror each other at the ends of the stage 2 NMOS row, the NMOS pull-downs, the iref shunt and the inverter's nfet at the ends of the CMFB tail row, the PMOS pull-ups and the inverter's pfet at the ends of the tail row, and the vcmfb pull-up beside the axis in the CMFB load row.

Each channel between rows has a track list in mirror order, so a p net and its n net lie at equal distance from their rail and from every bias line. p trunks run on metal 3 on the left and n trunks on the right, at equal distance from the axis, and the shared nets have a trunk on each side. vcmfb runs up the axis on a track of its own, because its wiring sets the pole of the common-mode loop (design notes). vdd and vss come in on metal 4 buses, labelled on the axis, and reach every rail from both ends through straps with via2 and via3 arrays.

`make layout-table` writes doc/layout/pga_ota_wiring.csv from the drawn GDS and its extraction. It holds the wiring capacitance of each matched pair, the coupling of o1p and o1n to each bias and enable net, the wiring of vcmfb, the current, via count and drop of every rail junction, every signal junction that carries more than 50 uA (the outputs and the stage 1 tail) with the cuts its current needs, and the drop to the source of each matched device. signoff/pga_ota.toml holds the table as a rebuilt view, and `make check-layout` holds it to the budgets below. The figures below are those of the committed table, made by `make layout-table` at commit 7458503 from the drawn core of that commit (the GDS has not changed since), on its extracted layout. The drops are computed from the sheet and via resistances of the kit with the design currents of the circuit files, because the sign-off extracts capacitance only.

| Budget | Limit | Drawn |
|---|---|---|
| matched wiring (xp/xn, o1p/o1n, voutp/voutn, sensep/sensen, zp/zn, fold, load) | within 2 % or 1 fF | at most 1.33 fF apart (fold, 197.2 against 195.9 fF); xp/xn 61.0 and 61.0 fF, o1p/o1n 100.1 and 100.0 fF |
| coupling of o1p and o1n to each bias and enable net | within 1 fF of each other | within 0.16 fF (vbp) |
| vcmfb wiring | at most 40 fF, 2 fF to each stage 1 output | 26.2 fF, under 0.01 fF to each |
| rail junctions | at least twice the vias that their current needs | 296 junctions, the worst 0.19 mA through 18 via2 |
| signal junctions above 50 uA | at least twice the cuts that their current needs | 7, the worst 0.40 mA (each stage 2 NMOS drain) through 2 via2 |
| IR drop to a matched source | under 1 mV, equal on both halves | at most 0.26 mV (xmnp), the halves within 6 uV |
| area | at most 25,000 um2 | 20,028 um2 |

### Feedback network

![The drawn feedback network](doc/pga_feedback_layout.png)

The resistors of both sides (res_high_po_2p85) form one array of three rows of 19 columns. Each column belongs to one string, the n side is the mirror image of the p side, and the centroid of every string (R1, R2 and RF of each side) falls exactly on the centre of the array, which takes a dummy column on the axis because R2 has 9 units. R1 of each side is drawn as two halves of 8.62 um (1.378 units each) at opposite corners of the array, each with a dummy of its own length outside it. Below the array sit the switches, S0 and SF of each side adjacent and S12 beside them, mirrored about the axis with the decode inverters between the sides, and the MIM capacitor CF of each side with its bottom plate on the output. Every channel has an explicit track list in mirror order: the matched nets (tap, end, output and feedback node) lie in the bottom channel as p and n pairs on one track each, and the string links that cross the axis lie in the top channel, each followed by its mirror.

`make network-wiring` holds xp/xn, tapp/tapn, endp/endn and feedbackp/feedbackn within 2 % or 1 fF of each other on the extraction, and the coupling of xp and xn to each of gain0 and gain12 within 0.2 fF of each other. On the drawn network of commit 8af8f65 (the GDS has not changed since) it reads xp and xn 18.50 fF each, tapp and tapn 20.17 and 20.18 fF, endp and endn 10.41 fF each, feedbackp and feedbackn 31.13 fF each, and 0.266 against 0.247 fF to gain0 and 0.468 against 0.486 fF to gain12. On the extraction R1 is 2250.1 ohm and a unit 816.4 ohm at 27 C, a ratio of 2.756 against the 2.754 of the design (a scratch ngspice run of the extracted lengths at tt).

### Macro

![The drawn macro](doc/pga_layout.png)

layout/pga.py places both GDS as instances in one cell, pga, of 128 um by 225 um (28,800 um2 against a budget of 30,000 um2): the core at the top, and the network below it, mirrored so that its switch band faces the core. Four runs join the blocks, each a vertical track whose p run has its n run at the mirror position. xp and xn leave the network on metal 4, pass under the core's vss bus on metal 3 and cross the core's rows on metal 4 to the input pair, and voutp and voutn run on metal 3 from the network's feedback capacitors to the core's output tracks. vcm, iref and ena come in from the left edge and range from the bottom edge, each on a track of its own, away from xp and xn. vdd and vss are metal 4 columns at both side edges, vdd from the top edge and vss from the bottom edge, and each column feeds both ends of every supply bus of the core and of the network.

Every port is a pin on the outline: a shape on the pin datatype of metal 3 (signals) or metal 4 (supplies) with its label on the same datatype, which is what Magic takes for a port. The labels of the inner nets stay on the text datatypes, so they are never pins. The datasheet lists each pin with its layer and position. `make lef` writes the abstract with Magic's lef write (CLASS BLOCK, the pins with their directions, and one obstruction over the whole outline on every metal), and signoff/pga_macro.toml judges it and holds the committed lef/pga.lef as a rebuilt view. range and ena have no antenna diode. The LEF states their gate area (0.45 and 2.71 um2), so the level above can add a diode on a long wire. The macro draws no fill. Its coverage on the drawn GDS (li 5.7 %, metal 1 9.3 %, metal 2 16.0 %, metal 3 13.8 %, metal 4 22.7 %, `make macro-figures` at commit 59c26cf) is below the 35 % to 60 % of the kit's density check, and the LEF's obstructions keep any fill of the level above out of the cell.

`make macro-wiring` writes the wiring between the blocks into circuits/pga_wiring.spice: the macro's extraction less the extractions of its two leaves, as capacitors on the network's port nets. signoff/pga_macro.toml holds it as a rebuilt view, and `make layout` puts its capacitors inside the network's extraction that signoff/pga.toml simulates, so every row there, the phase margins among them, sees the wiring of the macro. The capacitance of vcm, iref and ena (2.5, 2.0 and 1.7 fF) stays out, because the network has no such nets and each is a DC input. `make check-macro-wiring` holds the runs to their budgets on the macro's extraction. The figures below are those of `make check-macro-wiring` and `make macro-figures` at commit 59c26cf, on the extracted macro (capacitances) and on its drawn GDS (drops and cut currents), which is the same GDS as in the whole run at commit 1d2ba55.

| Budget | Limit | Drawn |
|---|---|---|
| xp and xn between the blocks | at most 15 fF each | 9.51 and 9.54 fF |
| xp against xn on the macro | within 2 % or 1 fF | 88.99 and 89.07 fF |
| voutp against voutn on the macro | within 2 % or 1 fF | 263.17 and 262.81 fF (6.96 and 7.68 fF between the blocks) |
| drop on the vdd and vss columns at 1.13 mA | | 0.61 mV and 0.91 mV, fed from both ends |
| area | at most 30,000 um2 | 28,800 um2 |

The drops are computed from the drawn columns with the sheet resistance of metal 4, because the sign-off extracts capacitance only. The core's supply reaches its buses on metal 4 with no via at the top level, and each output landing is one via2 at 32 uA, 7 % of its limit.

## Macromodel

models/pga_ota.va is a Verilog-A model of pga_ota with the same ports. `make model` compiles it with OpenVAF into build/model/pga_ota.osdi, which ngspice loads with `pre_osdi`. It is a Miller two-stage macromodel, continuous in time:

| Part | Parameters | Equation, each side |
|---|---|---|
| bias | r_reference, reference_current | iref sees r_reference, and every current and transconductance below is scaled by V(iref) / (r_reference reference_current), the current into iref over the current of the fit |
| supply | limit_low_headroom, limit_high_headroom, supply_current | both stages run while vdd leaves the output at least half of its fitted window between its two limits, and stop smoothly below that; vdd draws supply_current |
| input | input_capacitance | each input draws only its capacitance to vss |
| stage 1 | gm_stage1, tail_current, r_stage1, c_stage1, stage1_level, stage1_low_headroom, stage1_high_headroom | (tail_current / 2) tanh(gm_stage1 (xp - xn) / tail_current) into r_stage1 and c_stage1 about stage1_level, held within its headroom of each rail, so the pair slews at its tail current |
| CMFB | gm_cmfb, sense_resistance | gm_cmfb ((sensep + sensen) / 2 - vcm) into both stage 1 outputs alike, and sense_resistance between sensep and sensen, which stays there with the core off |
| supply coupling | supply_level, supply_time, supply_stage1, supply_stage1_fast, supply_stage1_band, supply_output, supply_output_fast | vdd is followed through two lags of supply_time, and each stage 1 output and each output takes a current from vdd in proportion to vdd - supply_level, to vdd less the first lag and (stage 1 only) to the difference of the two lags |
| off state | off_resistance | with ena high and no current into iref, each output is pulled to vss through off_resistance, which fades out as the reference current reaches a tenth of its fitted value |
| compensation | c_miller_effective, r_zero_effective | r_zero_effective in series with c_miller_effective from the stage 1 output to the output |
| stage 2 | stage2_current, gm_stage2, r_stage2, stage2_uu to stage2_vvv, stage2_pullup_current, c_stage2, output_level | the sinking device carries a cubic in the stage 1 swing u and the output swing v plus the pull-up current, floored at zero, and the pull-up device sources stage2_pullup_current |
| range of the law | swing_low, swing_high, output_low, output_high | outside the fitted window the law follows its tangent plane |
| output limits | limit_low_scale, limit_low_knee, limit_high_scale, limit_high_knee | each device loses a share of its current as the output comes within its headroom of a rail; the share is exactly zero, with zero slope, inside that headroom |

The stage 2 law sits inside the local Miller loop and the outer loop, as the first case of the design review requires. The dominant pole is set by c_miller_effective across the stage 1 resistance and the non-dominant pole by stage 2 against its load, and r_zero_effective places the zero. The output common mode is held to vcm by the CMFB term, a simple loop through both stages. Without vdd or without iref the model does not amplify. With iref at zero and ena high it pulls both outputs to vss, as the core does, where stage 1 floats up and turns the stage 2 sinking devices fully on.

pga/model.py fits the model at one corner from two characterisation decks, which run on the extracted core with the extracted network closing the loop (the model bench lists both cells, so both come from the sign-off netlist). They probe the ports and the stage 1 outputs o1p and o1n, which the layout labels so that they keep their names in the extraction.

| Deck | Drive | Fitted |
|---|---|---|
| benches/model_dc.sp | the input held at zero, then ramped to +0.5 V, to -0.5 V and back, with the loop closed by the 12 dB network, in six traces (no added load and 4 kohm per side, each with -40, 0 and +40 uA pushed into the outputs); the outputs reach both rails | the stage 2 law by linear least squares over output swings of up to 0.30 V a side, the HD3 row's swing with a little room, then the pull-up current and the two output limits from the ramp beyond that window only, and the quiescent levels, reference resistance and supply current at zero drive |
| benches/model_ac.sp | open loop with the network closing the loop at DC only, in four runs (differential input, vcm, a differential current pushed into the outputs, and a source on vdd) | gm_stage1, r_stage1, c_stage1, c_miller_effective and r_zero_effective from the stage 1 and output responses, the output impedance and the Miller coupling up to twice the unity-gain frequency, gm_cmfb from the common-mode response, the input capacitance a decade below the unity-gain frequency, and the supply coupling (supply_time on a grid, then the five gains by linear least squares) from the response to vdd |
| benches/model_tran.sp | a large differential step with the loop closed, then the core held with iref at zero and with ena low | tail_current from the slew of the step, refined on the model until its slew agrees within 1 %, off_resistance from the outputs with iref at zero, and sense_resistance from the outputs with ena low |

c_stage2 is not fitted. It is read from the extracted output node, every capacitance on it except those to its own stage 1 output and to the far plate of its Miller capacitor (0.123 pF), because a free fit ran it to 1e-24 F. c_miller_effective and r_zero_effective fit to 1.83 to 2.70 pF and 201 to 615 ohm over the cards of the five corners, against the 1.6 pF and 1.2 kohm drawn, because they also carry the stage 1 node and the parasitics about the nulling resistor. Every fitted value is held to a range (RANGES in pga/model.py), and a fit outside one stops with an error that names it.

The bench model of signoff/pga.toml fits the model at each corner, then runs the HD3 deck (benches/hd3.sp) twice at that corner, once with the extracted core and once with the model in its place, the extracted network in both. It prints model.hd3_delta_db, the absolute difference of the two HD3 figures, with the two poles at 2 pF on each output and the RMS error of each fit. Its transistor HD3 equals the hd3 row at every corner of the same run.

### Model cards

`make model-cards` writes models/pga_ota_CORNER.spice for tt, ss_cold, ss_hot, ss_hot_low and ff_hot_low. Each card holds at its own corner only. Each card holds the fitted .model line and a pga_ota subcircuit with the core's ports that wraps it, and its first lines name the run and commit that fitted it and the HD3 check at 1 Vppd. A deck of the user's takes the card and the compiled model like this:

```
.include models/pga_ota_tt.spice
xota xp xn voutp voutn voutp voutn vcm iref ena vdd vss pga_ota
iref 0 iref 10u
.control
pre_osdi build/model/pga_ota.osdi
...
.endc
```

sensep and sensen go to the outputs, as in pga, and the model's currents follow the current into iref. With ena low the model, like the core, shunts iref, stops both stages and leaves only the sense resistors between the outputs. With ena high and no current into iref it pulls both outputs to vss through off_resistance. Each card's first lines say that it holds at its own corner only: the tt card in an ss_hot deck gives HD3 5.9 dB better than the ss_hot card (``make model-check``). The stage 2 law of each card was fitted over 0.30 V a side about the quiescent output (about 0.60 V to 1.20 V at each output) and its limits from there out to the rails that the core reached (0.04 V to 1.77 V at tt). Each card is checked by the HD3 of the hd3 row at 1 Vppd, within 1.3 dB at every corner (ss_cold the farthest), and the tt card from 0.25 to 3.5 Vppd by `make hd3-sweep`, within 1.8 dB.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | input | differential input, 0.5 V common mode, driven through 200 ohm per side |
| voutp, voutn | output | differential output at the vcm common mode, 2 pF per side, inverting |
| vcm | input | output common-mode reference, 0.9 V, drives gates only |
| iref | input | 10 uA reference current into a diode-connected nfet_01v8 |
| range | input | static CMOS level, 1 selects 12 dB and 0 selects 0 dB |
| ena | input | static CMOS level, 1 enables the amplifier and 0 turns every bias current off, with the outputs high impedance at the input common mode and iref shunted to vss |
| vdd, vss | supply | 1.7 V to 1.9 V, -40 C to 85 C |

## Deliverables

| View | File | Made by |
|---|---|---|
| subcircuit | circuits/pga.spice and the five files of pga_ota, circuits/pga_feedback.spice | written by hand, except pga_feedback.spice, which circuits/pga_feedback.py types out |
| layout | build/layout/pga.gds, with pga_ota.gds and pga_feedback.gds inside it | `make layout` (layout/pga.py, pga_ota.py, pga_feedback.py), not kept in the repository |
| abstract | lef/pga.lef | `make lef`, Magic's lef write on the macro's GDS, renewed by `make lef-copy` |
| wiring between the blocks | circuits/pga_wiring.spice | `make macro-wiring` from the macro's extraction, renewed by `make macro-wiring-copy` |
| symbol | xschem/pga.sym | written by hand |
| Verilog stub | verilog/pga.v | written by hand, a black box with vdd and vss under USE_POWER_PINS, ena active high |
| macromodel | models/pga_ota.va and models/pga_ota_CORNER.spice | written by hand, compiled by `make model`, the cards fitted by `make model-cards` |
| datasheet | doc/datasheet.rst and doc/curves/ | `make curves` and `make datasheet` from the records |

The subcircuit, the LEF, the symbol and the stub carry the same pins in the same order (vdd and vss last, under USE_POWER_PINS in the stub), with the same directions, and tests/test_views.py fails when one of them differs. It reads the symbol's order from xschem's own netlist and the stub's from Yosys, and compiles the stub with Icarus.

## Results

Every figure below comes from one whole sign-off run, `make signoff` on a clean clone of commit 1d2ba55 with the shared lock beside it. In signoff/pga.toml both blocks are simulated from their extracted layouts (Magic's extraction of build/layout/pga_ota.gds and build/layout/pga_feedback.gds with their wiring capacitance), with the wiring between the blocks of the macro (circuits/pga_wiring.spice) inside the network's netlist. The figures of that run are kept in doc/records/signoff_values.csv and its verdicts in doc/records/signoff_runs.csv, both written by `make signoff-record`. The model row compares the macromodel, fitted in the same run to the extracted core at each corner with the extracted network around it, with the transistors. The typical column is the tt corner (1.8 V, 27 C), and the worst column is the worst of tt, ss_cold, ss_hot, ss_hot_low and ff_hot_low. The output common mode is the worst of 30 fixed-seed mismatch samples, at tt in the typical column. The eight crossings of the ranges that these corners leave out are on the Crossings page. The datasheet (doc/datasheet.rst) gives the minimum and maximum of each row as well.

| Row | Limit | Typical | Worst | Worst at |
|---|---|---|---|---|
| OTA open-loop DC gain | at least 74 dB (80 dB stretch, typical) | 88.6 dB | 82.1 dB | ff_hot_low |
| Differential phase margin, worse of both ranges | at least 55 deg (58 deg goal) | 71.2 deg | 60.4 deg | ss_hot_low |
| Common-mode phase margin, worse of both ranges | at least 50 deg (53 deg goal) | 64.7 deg | 55.8 deg | ff_hot_low |
| Bandwidth, 0 dB range | at least 5 MHz | 30.2 MHz | 22.7 MHz | ss_hot |
| Bandwidth, 12 dB range | at least 5 MHz | 12.7 MHz | 9.9 MHz | ss_hot |
| HD3, 500 kHz, 1 Vppd, 12 dB range | at most -58 dBc (-66 dBc stretch) | -97.0 dBc | -90.7 dBc | ss_hot |
| Input noise, 10 kHz to 5 MHz, 12 dB range | at most 60 uVrms | 37.7 uVrms | 43.4 uVrms | ss_hot |
| Output common mode from vcm | at most 25 mV | 8.5 mV | 16.8 mV | ff_hot_low |
| Supply power | at most 4.5 mW at typical | 2.03 mW | | |
| Gain error, both ranges | at most 0.2 dB typical, 0.3 dB every corner | 0.038 dB | 0.125 dB | ss_hot |
| Start-up to within 25 mV of vcm, from the start of a 1 us supply ramp | at most 10 us | 0.94 us | 1.01 us | ss_cold |
| vdd current with ena low (the project's own row) | at most 1 uA | 3.2 nA | 122 nA | ff_hot_low |
| Wake-up from the ena edge, both ranges (the project's own row) | at most 1 us | 0.59 us | 0.61 us | ss_hot |
| Peak vdd current during wake-up (the project's own row) | at most 5 mA | 1.13 mA | 1.53 mA | ss_cold |
| Model HD3 against the transistors, absolute difference | at most 3 dB | 0.18 dB | 1.28 dB | ss_cold |

The gain margin of both loops is at least 16.3 dB (differential loop, ss_cold) in the same run. At tt the model gives -96.8 dBc against -97.0 dBc on the transistors, and the model bench's step slews at 51.0 V/us on the model against 50.8 V/us on the transistors. The run ended with SIGNOFF PASS, both phase-margin goals met. It caught the planted network fault (tests/faults/transposed_r1.patch, each half of R1 typed 1.8 um short in the network's generator, so both its netlist and its layout follow) by the gain-error row at all five corners, 1.46 dB to 1.69 dB, the planted model fault (tests/faults/flipped_cubic.patch, the cubic term of the law in the output swing entered with a minus sign) by the model row at three corners (3.70 dB at tt to 5.22 dB at ss_hot_low, and 2.36 dB at ss_hot, under the row's 3 dB), and the planted enable fault (tests/faults/vbp_pullup_on_vbpc.patch, the drain of the vbp pull-up typed on vbpc, which the drawn core follows) by the off_current row at all five corners, 156 uA to 201 uA. In the same `make signoff`:

- `signoff run signoff/pga_macro.toml` ended with SIGNOFF PASS: zero DRC errors, an LVS match of the whole macro (172 devices, 10 ports), the lef check (10 pins, no metal outside a PIN or OBS, 128 by 225 um), lef/pga.lef and circuits/pga_wiring.spice rebuilt equal, the area goal (28,800 um2 against 30,000), and on the macro's extraction HD3 of -97.0 dBc at tt and -90.7 dBc at ss_hot, bandwidths of 30.2 and 12.7 MHz at tt and 22.7 and 9.9 MHz at ss_hot, and a gain error of 0.038 dB at tt and 0.125 dB at ss_hot. xp and xn crossed between the blocks (tests/faults/crossed_xp_xn.patch) were caught by lvs.
- `signoff run signoff/pga_ota.toml` ended with SIGNOFF PASS: zero DRC errors, an LVS match, an open-loop gain on the extraction of 88.6 dB at tt and 82.1 dB at ff_hot_low, the layout table rebuilt equal to doc/layout/pga_ota_wiring.csv, the live-dummy fault (tests/faults/live_dummy.patch) caught by lvs, and the o1n track moved out of mirror order (tests/faults/o1n_track_order.patch) caught by `make check-layout` ("missed: bias coupling o1p/o1n to vbn").
- `signoff run signoff/pga_feedback.toml` ended with SIGNOFF PASS: zero DRC errors, an LVS match, a gain error on the extracted network of 0.038 dB at tt and 0.125 dB at ss_hot, and the RF unit bypassed by a metal 1 strap (tests/faults/bypassed_rf_unit.patch) caught by lvs (RF of 65.01 um drawn against 70.92 um).

### Records

The records too long for CI were made on clean clones of commit ae29db5, whose circuits, layouts, decks and model are those of commit 1d2ba55 (only the builds of three faults differ), with both blocks extracted and the macro's wiring inside the network. The model cards were fitted at ae29db5, and `make model-check` compared them with the transistors at commit d0163ee, once they were committed. The IM3 and settling records run on the macromodel fitted at each corner, and the settling record and the HD3 sweep on the extracted amplifier too. No point of any record failed.

| Record | Page | Result |
|---|---|---|
| `make im3-sweep` | doc/records/im3.rst | two tones about 500 kHz, 20 kHz and 100 kHz apart, 0.25 Vppd to 1 Vppd, both ranges, five corners, 80 points. The worst IM3 is -97.5 dBc (ss_hot, 12 dB range, 100 kHz, 1 Vppd), and IM3 rises by 2 dB for each dB of output. |
| `make settling` | doc/records/settling.rst | the range pin switched both ways through its 1 kohm drive with a 200 kHz tone present. Settling to 0.1 % takes at most 107 ns (ss_hot, 0 dB to 12 dB), and the common-mode glitch is at most 6.6 mV on the model (ss_hot_low). At tt the extracted amplifier settles in 85.9 ns and 45.1 ns, within 3 ns of the model, and its glitch is 8.2 mV (0 dB to 12 dB) and 6.8 mV (12 dB to 0 dB) against 5.7 mV and 3.2 mV on the model. |
| `make hd3-sweep` | doc/records/hd3_sweep.rst | HD3 at tt in the 12 dB range from 0.25 Vppd to 3.5 Vppd on the extracted amplifier and on the model, 13 points. HD3 on the transistors is -79.9 dBc at 2 Vppd and reaches the specification's -58 dBc near 2.8 Vppd, and the model stays within 1.8 dB of the transistors over the whole sweep. |
| `make interface` | doc/records/interface.csv | gain, input resistance and DC input current in both ranges with sources of 50, 200 and 1000 ohm, five corners. At tt the 12 dB range gives 12.58 dB, 12.04 dB and 9.63 dB, the input resistance of each side is 9.85 kohm (0 dB) and 2.30 kohm (12 dB), and 19.9 uA and 31.9 uA flow out of each input. |
| `make integrator` | doc/records/integrator.csv | at tt: 1.12 mA from vdd (1.10 mA to 1.12 mA over the corners), vdd to output common mode -65.5, -49.3 and -19.6 dB at 1 kHz, 1 MHz and 10 MHz in the 12 dB range, vdd to the differential output at worst -65.4, -61.6 and -39.5 dB over 30 samples, common mode to the differential output at worst -43.2 dB, output impedance 2.82, 55.6 and 441 ohm, slew 49.8 V/us, overload recovery 138 ns, HD2 at worst -98.8 dBc over 30 samples, input common mode 0 V to 1.05 V (0.85 V at ss_cold), and at most 6.1 pF of load per side for a pm_dm of 45 degrees (ss_hot_low, 0 dB range). The datasheet gives every figure. |
| `make model-check` | doc/records/model_check.rst | each card against the extracted core at its corner: slew within 0.4 V/us, vdd to output common mode within 0.7 dB at 1 kHz, 1 MHz and 10 MHz, the ena-low and iref-at-zero levels and gains within 0.1 dB except iref at zero at ss_cold (-21.5 dB against -22.8 dB). The tt card in each corner's deck moves HD3 by up to 5.9 dB (ss_hot). |
| `make model-cards` | models/pga_ota_*.spice | the five cards of the Model cards section. |
| `make crossings` | doc/crossings.rst | the shortest benches at the eight crossings, 56 figures, all met. The closest to its limit is the open-loop gain, 81.3 dB at fs_hot against 74 dB. The lowest margins are 65.1 deg (differential, ss_cold_low) and 60.5 deg (common mode, fs_hot). |

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, OpenVAF (which compiles the macromodel), Magic (the layout scripts run the kit's device generators in it, and it writes the LEF), Yosys, Icarus Verilog and xschem (the test of the views), the SKY130 kit under `$PDK_ROOT` and Python 3 with the packages of requirements.txt, among them KLayout's Python module. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Set up the Python packages once:

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && export PATH="$PWD/build/venv/bin:$PATH"
```

Then run the tests and the sign-off, which is also what .ci/run does after the same set-up:

```
make check
```

`make check` builds the gm/ID tables from the kit, prints the device sizes, draws the OTA core, the feedback network and the macro, writes the macro's LEF, measures the core's layout table and holds the three layouts to their wiring and rail budgets, compiles the macromodel, runs pytest and then `signoff run` on every configuration in signoff/, side by side. One bench at one corner runs with `signoff sim signoff/pga.toml BENCH --corner tt`, and `make hd3-halving` checks that halving the output lowers HD3 by about 12 dB.

| Target | Result |
|---|---|
| `make gmid` | gm/ID, gds and Id/W tables in build/gmid/ for nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt |
| `make sizing` | each sized device with its table width, drawn width, L, gm/ID and current |
| `make test` | pytest |
| `make signoff` | `signoff run` on each configuration, then the pending list |
| `make signoff-record` | doc/records/signoff_values.csv and signoff_runs.csv, every figure and verdict of the whole runs, after `make signoff` |
| `make hd3-halving` | HD3 at 1 Vppd and 0.5 Vppd at tt, and their difference |
| `make layout` | build/layout/pga_ota.gds and pga_feedback.gds with their sizes read from circuits/, the core's layout table in build/layout/, the macro build/layout/pga.gds, and the network's extraction with the wiring between the blocks inside it |
| `make lef` | build/lef/pga.lef from the macro's GDS; `make lef-copy` renews lef/pga.lef |
| `make macro-wiring` | build/layout/pga_wiring.spice from the extractions of the macro and its leaves; `make macro-wiring-copy` renews circuits/pga_wiring.spice |
| `make check-macro-wiring` | xp and xn held to 15 fF each between the blocks, and xp/xn and voutp/voutn to 2 % or 1 fF on the macro |
| `make macro-figures` | the macro's metal coverage, the drop on its supply columns and the current of its top-level cuts |
| `make macro-picture` | doc/pga_layout.png from the macro's GDS |
| `make layout-table` | doc/layout/pga_ota_wiring.csv, the committed copy of that table |
| `make check-layout` | the core's table held to its budgets, every miss named |
| `make network-wiring` | the wiring of the matched nets of the extracted network held to 2 % or 1 fF, and their coupling to the range lines to 0.2 fF |
| `make wiring-cost` | the phase margin of each loop at its worst corner with one group of nets at a time freed of its extracted wiring, outside `make check` |
| `make layout-picture` | doc/pga_ota_layout.png and doc/pga_feedback_layout.png from the GDS |
| `make operating-point` | each device's margin over its saturation voltage, current and gm/ID, and the controlled-load currents, on the schematic at `CORNER` (tt unless given) |
| `make crossings` | each of ol_gain, dm_loop, cm_loop, closed_ac, function and startup once at the eight crossings of sim/crossings.toml, written to doc/crossings.rst, outside `make check` |
| `make model` | the macromodel compiled by OpenVAF into build/model/pga_ota.osdi |
| `make model-cards` | a fitted card for each corner in models/, outside `make check` |
| `make im3-sweep` | two-tone IM3 on the macromodel at each corner, written to doc/records/im3.rst and im3.csv, outside `make check` |
| `make settling` | range-switch settling on the macromodel at each corner and on the extracted amplifier at tt, written to doc/records/settling.rst and settling.csv, outside `make check` |
| `make hd3-sweep` | HD3 against output amplitude at tt on the extracted amplifier and on the macromodel, written to doc/records/hd3_sweep.rst and hd3_sweep.csv, outside `make check` |
| `make interface` | gain against source resistance, input resistance and DC input current, written to doc/records/interface.csv, outside `make check` |
| `make integrator` | supply current, supply and common-mode rejection, output impedance, slew, overload recovery, HD2, input common-mode range, vcm and iref tolerance and the largest load, written to doc/records/integrator.csv, outside `make check` |
| `make model-check` | each committed card against the extracted core at its corner for slew, supply rejection and the off states, written to doc/records/model_check.rst and model_check.csv, outside `make check` |
| `make curves` | the datasheet's curves in doc/curves/ from the whole sign-off run and the records |
| `make datasheet` | doc/datasheet.rst from the stamped records, after `make curves` |

Each record target fits the macromodel at its corner with the code of the model bench before it runs, and writes a failed point as a row that says why, never dropping it.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, and the generated wiring between the blocks of the macro |
| benches/ | one ngspice deck a row, the shared fixture, the operating-point deck and its generated save list, the model's characterisation decks and the decks of the records |
| models/ | the Verilog-A macromodel of the OTA core and its fitted cards |
| layout/ | the klayout.db scripts that draw the core, the network and the macro, the Magic script of the LEF, the metrics of the drawn core and of the macro, and the script of the pictures |
| lef/ | the macro's LEF, generated by `make lef` |
| xschem/, verilog/ | the symbol and the Verilog stub of pga |
| sim/ | the configurations of the crossings and of the records, outside signoff/ so that `make check` does not run them |
| pga/ | gm/ID tables, sizing, waveform reading, the HD3, bandwidth, noise, phase-margin and worst-case measurements, the wiring reader, the model fit and cards, the records and the datasheet generator |
| signoff/ | the four sign-off configurations (the amplifier, and the core, the network and the macro of kind analog), the copies of the locked limits and the pending list |
| tests/ | pytest, with cases/ for inputs written here and faults/ for the planted faults |
| doc/ | datasheet, design review, design notes, the crossings page, the pictures of the drawn blocks, the core's layout table (layout/), the records (records/) and the curves with their plot script (curves/) |
