# wanrx-baseband-pga

wanrx-baseband-pga is a fully differential baseband programmable-gain amplifier for the receive chain of a sub-GHz wide-area-network radio. It sits between the passive mixer and the SAR ADC driver, is built on SKY130 1.8 V devices, and has two closed-loop ranges, 0 dB and 12 dB, chosen by a static pin. Its main figure is the third harmonic at 1 Vppd output.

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
| OTA | circuits/pga_ota.spice | bias, both stages and CMFB |
| PGA | circuits/pga.spice | OTA and network |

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

Every figure below comes from one whole sign-off run, `signoff run signoff/pga.toml`, on the schematic (every block as transistors with junction areas and estimated wire loads, no layout extracted). The typical column is the tt corner (1.8 V, 27 C), and the worst column is the worst of tt, ss_cold, ss_hot and ff_cold. The output common mode is the worst of 30 fixed-seed mismatch samples at each corner.

| Row | Limit | Typical | Worst | Worst at |
|---|---|---|---|---|
| OTA open-loop DC gain | at least 74 dB (80 dB stretch, typical) | 88.6 dB | 86.1 dB | ss_hot |
| Differential phase margin, worse range | at least 55 deg | 70.6 deg | 67.8 deg | ff_cold |
| Common-mode phase margin, worse range | at least 50 deg | 62.4 deg | 59.3 deg | ff_cold |
| Bandwidth, 0 dB range | at least 5 MHz | 32.2 MHz | 24.1 MHz | ss_hot |
| Bandwidth, 12 dB range | at least 5 MHz | 13.4 MHz | 10.5 MHz | ss_hot |
| HD3, 500 kHz, 1 Vppd, 12 dB range | at most -58 dBc (-66 dBc stretch) | -97.5 dBc | -91.2 dBc | ss_hot |
| Input noise, 10 kHz to 5 MHz, 12 dB range | at most 60 uVrms | 37.7 uVrms | 43.4 uVrms | ss_hot |
| Output common mode from vcm | at most 25 mV | 9.3 mV | 15.9 mV | ss_cold |
| Supply power | at most 4.5 mW at typical | 2.03 mW | | |
| Gain error, both ranges | at most 0.2 dB typical, 0.3 dB every corner | 0.039 dB | 0.119 dB | ss_cold |
| Start-up to within 25 mV of vcm | at most 10 us | 0.92 us | 0.98 us | ss_cold |

The agreement of the Verilog-A model with the transistors is not measured yet, because the model does not exist. It stands in signoff/pending with every other part of the specification that is not built, and `signoff run` therefore ends with SIGNOFF OPEN.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, the SKY130 kit under `$PDK_ROOT` and Python 3 with the packages of requirements.txt. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Set up the Python packages once:

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && export PATH="$PWD/build/venv/bin:$PATH"
```

Then run the tests and the sign-off, which is also what .ci/run does after the same set-up:

```
make check
```

`make check` builds the gm/ID tables from the kit, prints the device sizes, runs pytest and then `signoff run` on every configuration in signoff/. One bench at one corner runs with `signoff sim signoff/pga.toml BENCH --corner tt`, and `make hd3-halving` checks that halving the output lowers HD3 by about 12 dB.

| Target | Result |
|---|---|
| `make gmid` | gm/ID, gds and Id/W tables in build/gmid/ for nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt |
| `make sizing` | each sized device with its table width, drawn width, L, gm/ID and current |
| `make test` | pytest |
| `make signoff` | `signoff run` on each configuration, then the pending list |
| `make hd3-halving` | HD3 at 1 Vppd and 0.5 Vppd at tt, and their difference |

## Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file |
| benches/ | one ngspice deck a row, the shared fixture and the generated save list of the startup bench |
| pga/ | gm/ID tables, sizing, waveform reading and the HD3, bandwidth, noise, phase-margin and worst-case measurements |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | pytest, with cases/ for inputs written here |
| doc/ | design review and design notes |
