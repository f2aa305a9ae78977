# wanrx-baseband-pga

wanrx-baseband-pga is a fully differential baseband programmable-gain amplifier for the receive chain of a sub-GHz wide-area-network radio. It sits between the passive mixer and the SAR ADC driver, is built on SKY130 1.8 V devices, and has two closed-loop ranges, 0 dB and 12 dB, chosen by a static pin. Its main figure is the third harmonic at 1 Vppd output. The IP contains no synthesised logic. The range pin is decoded by two transistor-level inverters inside the feedback network, so the project has no logic flow and no logic fault.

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
| bias | circuits/pga_bias.spice | iref master, one reference for each device type and length, wide-swing cascode voltages |
| stage 1 | circuits/pga_stage1.spice | pfet_01v8 tail, pfet_01v8_lvt pair, nfet_01v8 sinks and cascodes, pfet_01v8_lvt cascodes, fixed and CMFB-controlled loads |
| stage 2 | circuits/pga_stage2.spice | nfet_01v8 common-source devices, pfet_01v8 loads, MIM Cc with res_high_po Rz |
| CMFB | circuits/pga_cmfb.spice | res_high_po sense with MIM bypass, nfet_01v8_lvt error pair (2 to 12 units), pfet_01v8_lvt diodes |
| network | circuits/pga_feedback.spice | R1, R2, RF and CF per side, S12, S0 and SF, range decode (typed out by circuits/pga_feedback.py) |
| OTA | circuits/pga_ota.spice | bias, both stages and CMFB, drawn by layout/pga_ota.py |
| PGA | circuits/pga.spice | OTA and network |

## Drawn core

![The drawn OTA core](doc/pga_ota_layout.png)

layout/pga_ota.py draws pga_ota with klayout.db from the W, L and fingers of the five core circuit files, so a size changed in circuits/ reaches the layout at the next `make layout`. From the bottom, the rows are: stage 2 NMOS, folding sinks, NMOS cascodes, NMOS bias, input pair, CMFB tail, CMFB error pair, tail current source, CMFB and controlled loads, PMOS loads with stage 2 PMOS, PMOS cascodes, and above them the strip of passives (the CMFB sense capacitors and resistors at the centre, then the nulling resistors and Miller capacitors on each side). Matched pairs are placed ABBA about the centre line, shared devices are split about it, and each row has a dummy at each end tied to its body, so the two halves of the devices are mirror images. The input pair is common-centroid in its own well, tied to the tail, inside a grounded guard ring. Each row's tracks run on metal 2 to trunks on metal 3 at the sides (p-side and shared nets on the left, n-side nets on the right). vcmfb runs up the centre line, which the common-mode phase margin needs (design notes). The resistors and MIM capacitors are drawn by the kit's Magic generators and placed by the script. Every port, and each stage 1 output that the model fit probes, is labelled on metal 3 in the top cell.

signoff/pga_ota.toml signs the core on its own: zero DRC errors in KLayout's deck and in Magic's rules, an LVS match, the open-loop gain on the extraction at its four corners, and the layout fault caught. The core's area is 36,372 um2 (pga_ota.area_um2 of the `.ci/run` of commit 8b9bf4f).

## Macromodel

models/pga_ota.va is a Verilog-A model of pga_ota with the same ports. `make model` compiles it with OpenVAF into build/model/pga_ota.osdi, which ngspice loads with `pre_osdi`. It is a Miller two-stage macromodel, continuous in time:

| Part | Parameters | Equation, each side |
|---|---|---|
| input | input_capacitance | each input draws only its capacitance to vss |
| stage 1 | gm_stage1, r_stage1, c_stage1, stage1_level | gm_stage1 (xp - xn) / 2 into r_stage1 and c_stage1 about stage1_level |
| CMFB | gm_cmfb | gm_cmfb ((sensep + sensen) / 2 - vcm) into both stage 1 outputs alike |
| compensation | c_miller, r_zero | r_zero in series with c_miller from the stage 1 output to the output |
| stage 2 | stage2_current, gm_stage2, r_stage2, stage2_uu to stage2_vvv, c_stage2, output_level | current sunk from the output, a cubic in the stage 1 swing u and the output swing v, with c_stage2 on the output |
| range of the law | swing_low, swing_high, output_low, output_high | outside the fitted range the law follows its tangent plane |
| reference and supply | r_reference, supply_current | iref sees the diode's resistance at its bias point, vdd draws the quiescent current |

The stage 2 law sits inside the local Miller loop and the outer loop, as the first case of the design review requires. The dominant pole is set by c_miller across the stage 1 resistance and the non-dominant pole by stage 2 against its load, and r_zero places the zero. The output common mode is held to vcm by the CMFB term, a simple loop through both stages.

pga/model.py fits the model at one corner from two characterisation decks, which run on the core's extracted netlist. They probe the ports and the stage 1 outputs o1p and o1n, which the layout labels so that they keep their names in the extraction.

| Deck | Drive | Fitted |
|---|---|---|
| benches/model_dc.sp | the input ramped up and back down over 400 us with the loop closed by the 12 dB network, in six traces (no added load and 4 kohm per side, each with -40, 0 and +40 uA pushed into the outputs) | the stage 2 law, by linear least squares on the current that the core drives into its loads over output swings of up to 0.35 V per side, and the quiescent levels, reference resistance and supply current at zero drive |
| benches/model_ac.sp | open loop with the network closing the loop at DC only, in three runs (differential input, vcm, and a differential current pushed into the outputs) | gm_stage1, r_stage1, c_stage1, c_miller, r_zero and c_stage2 from the stage 1 and output responses, the output impedance and the Miller coupling up to twice the unity-gain frequency, gm_cmfb from the common-mode response, and the input capacitance a decade below the unity-gain frequency |

The bench model of signoff/pga.toml fits the model at each corner, then runs the HD3 deck (benches/hd3.sp) twice at that corner, once with the extracted core and once with the model in its place, the network staying on transistors in both. It prints model.hd3_delta_db, the absolute difference of the two HD3 figures, with the two poles at 2 pF on each output and the RMS error of the AC fits.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | input | differential input, 0.5 V common mode, driven through 200 ohm per side |
| voutp, voutn | output | differential output at the vcm common mode, 2 pF per side, inverting |
| vcm | input | output common-mode reference, 0.9 V, drives gates only |
| iref | input | 10 uA reference current into a diode-connected nfet_01v8 |
| range | input | static CMOS level, 1 selects 12 dB and 0 selects 0 dB |
| vdd, vss | supply | 1.7 V to 1.9 V, -40 C to 85 C |

## Results

Every figure below comes from one whole sign-off run, `make signoff` on a clean clone of commit 571e9ac with the shared lock beside it, with the OTA core simulated from its extracted layout (Magic's extraction of build/layout/pga_ota.gds with its wiring capacitance) and the feedback network from its schematic with its estimated wire loads. signoff labels these figures "schematic" because the network is not drawn, although every one of them was simulated with the extracted core. The model row compares the macromodel, fitted in the same run to the extracted core at each corner, with that core. The typical column is the tt corner (1.8 V, 27 C), and the worst column is the worst of tt, ss_cold, ss_hot and ff_cold. The output common mode is the worst of 30 fixed-seed mismatch samples at each corner. The ten crossings of the ranges that these corners leave out are on the Crossings page, where every figure is met. The datasheet (doc/datasheet.rst) gives the minimum and maximum of each row as well.

| Row | Limit | Typical | Worst | Worst at |
|---|---|---|---|---|
| OTA open-loop DC gain | at least 74 dB (80 dB stretch, typical) | 88.6 dB | 86.1 dB | ss_hot |
| Differential phase margin, worse range | at least 55 deg | 65.5 deg | 62.6 deg | ff_cold |
| Common-mode phase margin, worse range | at least 50 deg | 60.8 deg | 57.9 deg | ff_cold |
| Bandwidth, 0 dB range | at least 5 MHz | 33.6 MHz | 25.2 MHz | ss_hot |
| Bandwidth, 12 dB range | at least 5 MHz | 13.3 MHz | 10.4 MHz | ss_hot |
| HD3, 500 kHz, 1 Vppd, 12 dB range | at most -58 dBc (-66 dBc stretch) | -97.0 dBc | -90.7 dBc | ss_hot |
| Input noise, 10 kHz to 5 MHz, 12 dB range | at most 60 uVrms | 37.7 uVrms | 43.4 uVrms | ss_hot |
| Output common mode from vcm | at most 25 mV | 13.1 mV | 16.9 mV | ss_cold |
| Supply power | at most 4.5 mW at typical | 2.03 mW | | |
| Gain error, both ranges | at most 0.2 dB typical, 0.3 dB every corner | 0.039 dB | 0.119 dB | ss_cold |
| Start-up to within 25 mV of vcm | at most 10 us | 0.93 us | 1.00 us | ss_cold |
| Model HD3 against the transistors, absolute difference | at most 3 dB | 1.78 dB | 2.26 dB | ss_cold |

The model is the more distorted of the two at every corner (-95.2 dBc against -97.0 dBc at tt, -88.7 dBc against -90.7 dBc at ss_hot). The run ended with SIGNOFF PASS. It caught the planted network fault (tests/faults/truncated_r2.patch) by the gain-error row at all four corners, 0.717 dB to 0.768 dB, and the planted model fault (tests/faults/flipped_cubic.patch) by the model row at three corners, 2.41 dB (ss_hot, still within the row) to 8.90 dB (ff_cold). `signoff run signoff/pga_ota.toml` in the same run also ended with SIGNOFF PASS: zero DRC errors, an LVS match, an open-loop gain on the extraction of 88.6 dB at tt and 86.1 dB at ss_hot, and the planted layout fault (tests/faults/live_dummy.patch) caught by lvs.

### Records

The records too long for CI run on the macromodel, fitted at each corner to the extracted core, with the network on transistors. Both were made at commit 571e9ac, and no point of either failed.

| Record | Page | Result |
|---|---|---|
| `make im3-sweep` | doc/records/im3.rst | two tones about 500 kHz, 20 kHz and 100 kHz apart, 0.25 Vppd to 1 Vppd, both ranges, four corners. The worst IM3 is -98.4 dBc (ss_hot, 12 dB range, 100 kHz, 1 Vppd), and IM3 rises by 2 dB for each dB of output. |
| `make settling` | doc/records/settling.rst | the range pin switched both ways through its 1 kohm drive with a 200 kHz tone present. Settling to 0.1 % takes at most 104 ns (ss_hot, 0 dB to 12 dB), and the common-mode glitch is at most 5.6 mV on the model. At tt the extracted core settles within 1 ns of the model and its glitch is 6.4 mV (0 dB to 12 dB) and 4.6 mV (12 dB to 0 dB) against 5.6 mV and 3.3 mV on the model. |

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, OpenVAF (which compiles the macromodel), Magic (the layout script runs the kit's device generators in it), the SKY130 kit under `$PDK_ROOT` and Python 3 with the packages of requirements.txt, among them KLayout's Python module. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Set up the Python packages once:

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && export PATH="$PWD/build/venv/bin:$PATH"
```

Then run the tests and the sign-off, which is also what .ci/run does after the same set-up:

```
make check
```

`make check` builds the gm/ID tables from the kit, prints the device sizes, draws the OTA core, compiles the macromodel, runs pytest and then `signoff run` on every configuration in signoff/. One bench at one corner runs with `signoff sim signoff/pga.toml BENCH --corner tt`, and `make hd3-halving` checks that halving the output lowers HD3 by about 12 dB.

| Target | Result |
|---|---|
| `make gmid` | gm/ID, gds and Id/W tables in build/gmid/ for nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt |
| `make sizing` | each sized device with its table width, drawn width, L, gm/ID and current |
| `make test` | pytest |
| `make signoff` | `signoff run` on each configuration, then the pending list |
| `make hd3-halving` | HD3 at 1 Vppd and 0.5 Vppd at tt, and their difference |
| `make layout` | the drawn OTA core, build/layout/pga_ota.gds, with W, L and fingers read from circuits/ |
| `make layout-picture` | doc/pga_ota_layout.png from that GDS |
| `make operating-point` | each device's margin over its saturation voltage, current and gm/ID, and the controlled-load currents, on the schematic at `CORNER` (tt unless given) |
| `make crossings` | each of ol_gain, dm_loop, cm_loop, closed_ac, function and startup once at the ten crossings of sim/crossings.toml, written to doc/crossings.rst, outside `make check` |
| `make model` | the macromodel compiled by OpenVAF into build/model/pga_ota.osdi |
| `make im3-sweep` | two-tone IM3 on the macromodel at each corner, written to doc/records/im3.rst and im3.csv, outside `make check` |
| `make settling` | range-switch settling on the macromodel at each corner and on the extracted core at tt, written to doc/records/settling.rst and settling.csv, outside `make check` |
| `make hd3-sweep` | HD3 against output amplitude at tt on the extracted core, kept in build/records/hd3/ |
| `make curves` | the datasheet's curves in doc/curves/ from a whole sign-off run, the records and the HD3 sweep |
| `make datasheet` | doc/datasheet.rst from the same inputs, after `make curves` |

Each record target fits the macromodel at its corner with the code of the model bench before it runs, and writes a failed point as a row that says why, never dropping it.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file |
| benches/ | one ngspice deck a row, the shared fixture, the operating-point deck and its generated save list, the model's characterisation decks and the decks of the records |
| models/ | the Verilog-A macromodel of the OTA core |
| layout/ | the klayout.db script that draws the OTA core, and the script of its picture |
| sim/ | the configurations of the crossings and of the records, outside signoff/ so that `make check` does not run them |
| pga/ | gm/ID tables, sizing, waveform reading, the HD3, bandwidth, noise, phase-margin and worst-case measurements, the model fit, the records and the datasheet generator |
| signoff/ | the two sign-off configurations (the amplifier, and the OTA core of kind analog), the copies of the locked limits and the pending list |
| tests/ | pytest, with cases/ for inputs written here and faults/ for the planted faults |
| doc/ | datasheet, design review, design notes, the crossings page, the picture of the drawn core, the records (records/) and the curves with their plot script (curves/) |
