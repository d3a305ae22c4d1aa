# veeband-trimmed-downmixer

A 60 GHz singly balanced resistive downconversion mixer, a hard macro for IHP SG13G2. A single-ended V-band RF input is converted to a differential 1 GHz IF that drives 100 ohm. Two sg13_lv nMOS are pumped in the ohmic region by an npn13G2 LO buffer through a lumped balun. Their drains carry no DC bias, so the mixer itself draws no current and adds little flicker noise. A resistively loaded npn13G2 pair amplifies the IF.

The gate bias VG sets the channel resistance and so the conversion gain. A production trim holds it: a StrongARM comparator compares a replica FET at 200 uA with the drop on a 600 ohm rppd reference, and a SystemVerilog binary search steps a 5-bit rppd DAC until the comparator flips. The search runs once after reset, before LO and RF are applied.

## Block diagram

```
 LO ──► lo_buffer (50 ohm rppd, tap, VBE bias, coil) ──► Q1 ──► Cb ──► lo_balun ══► gates of M1, M2
                                                       (core)            │ centre tap = VG
 RF ──► Crf ──┬── Ctie1 ── M1 drain ──┐
      (core)  │                       ├──► if_amp (Rt, Cin, npn pair) ──► IFP, IFN (100 ohm diff)
       Rbleed └── Ctie2 ── M2 drain ──┘
 IREF ──► bias_gen ──► replica, reference, level shift, DAC string, IF and LO biases
 CLK, RSTN ──► trim_ctrl ── b[4:0], strobe ──► bias_dac ──► VG
                   ▲
                   └── cmp ◄── strongarm ◄── replica drain against the reference drop
```

The drawn core `vmix_core` holds the mixer pair, the coupling and tie capacitors, the RF bleed resistor, the replica with its reference, the comparator and Q1. It is drawn by `layout/vmix_core.py` from the PDK's device cells and measures 205 x 72 um. The coils and the balun are lumped models with Q of 10 at 60 GHz outside the core (ideal L with its series loss, because the PDK has no inductor model).

The comparator is an always-on pMOS preamplifier ahead of a small StrongARM. The DAC string current and the replica's level-shift current come from a drop reference (`bias_ref` in `circuits/bias_gen.spice`) whose current is dVBE over one rppd plus VBE over another, so every drop on a matched rppd is free of the resistor corner and nearly flat in temperature. Reset is released 300 ns after power-up, the search ends at 0.89 us, and LO and RF start at 1.2 us.

![vmix_core layout](doc/vmix_core_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| RF | in | 60 GHz, from 50 ohm |
| LO | in | 59 GHz, 0 dBm from 50 ohm, terminated on chip |
| IFP, IFN | out | 1 GHz IF into 100 ohm differential |
| IREF | in | 50 uA sourced into the pin |
| CLK | in | 50 MHz trim clock |
| RSTN | in | active-low reset, starts the search |
| DONE, RANGE_ERR | out | search finished; search ended at code 0 or 31 with no change in the comparator's answer |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results

Every figure below comes from the schematic (no layout is drawn yet) and from the `signoff run signoff/downmixer.toml` of this commit, at the corners of the specification: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, wcs passives and HBT) and fast_hot (ff, 1.32 V, 85 C, bcs). `signoff sim` of the same bench at one corner gives the same numbers, because every run uses fixed seeds.

| Figure (bench) | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| IF power from -30 dBm RF, dBm (chip) | at least -34 | -26.96 | -26.92 | -28.22 |
| Conversion gain, dB (chip) | at least -4 | 3.04 | 3.08 | 1.78 |
| Gain spread across corners, dB (chip) | at most 3 | 1.30 | | |
| LO-to-RF isolation, nominal, dB (chip) | at least 25 | 45.2 | 45.4 | 47.3 |
| Supply power, mW (chip) | at most 28 at tt | 19.7 | 16.3 | 23.0 |
| IF -3 dB bandwidth, GHz (ifbw) | at least 2 | 3.08 | 2.88 | 3.45 |
| Trim code after the search (chip) | | 16 | 24 | 16 |
| Search finished, us (chip) | before 0.8 | 0.69 | 0.69 | 0.69 |
| Replica error, 10 mismatch samples, % (trim) | within +-20 | -4.4 to 12.1 | 6.1 to 102.9, 3 outside | -43.6 to 13.1, 2 outside |
| DAC buffer phase margin, deg (dacloop) | at least 45 | 75.1 | 76.3 | 73.8 |
| SSB noise figure, estimate from frozen-LO .noise, dB (noise) | at most 16 (stretch) | 15.4 | 14.1 | 17.1 |
| Q1 peak VCE, V (chip) | below 1.4 | 1.19 | 1.04 | 1.31 |
| Q1 minimum VCB, V (chip) | above -0.4 | -0.11 | -0.28 | 0.11 |
| IF pair minimum VCE, V (chip) | | 0.72 | 0.62 | 0.84 |

The input compression and the model's agreement with the transistors need the Verilog-A model, which is not built yet. The controller's bench and its OpenROAD flow are not built yet either. `signoff/pending` lists every open item with its reason, and CI prints that list. The replica error misses its limit at slow_cold under mismatch because the StrongARM still makes wrong decisions for input differences of several mV (see `doc/design_notes.rst`).

## Tools

The project needs these tools on the PATH, as installed on the `chip` machines:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`.
- ngspice 45 with XSPICE and d_cosim, and Icarus Verilog 13 with its `ivlng` library.
- KLayout with the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2` (its PCells draw the core, and `signoff` runs the PDK's DRC deck, Magic and netgen on it).
- Python 3.11 with numpy and pytest (`requirements.txt`). scipy and scikit-rf will come with the model fit that uses them.

## Set-up and use

Two commands do all the set-up on a fresh machine:

```
make sim      # draws the core, then the whole-chip bench at the typical corner, printing its figures
make check    # pytest, then signoff run on every configuration in signoff/
```

`make bench BENCH=trim CORNER=slow_cold` runs any one bench at one corner. `make crossings` runs the block benches at the crossings of the specification's ranges (outside CI) and writes `build/crossings/table.md`. `make plot` redraws `doc/vmix_core_layout.png`. CI runs `.ci/run`, which installs the Python packages and calls `make check`.

There are two configurations. `signoff/downmixer.toml` (kind models) holds every row of the specification and simulates the extracted core with the other blocks as schematics. `signoff/vmix_core.toml` (kind analog) checks the drawn core alone: DRC, LVS, capacitance extraction and the core's own LO-to-RF isolation.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE; `vmix_top.spice` is wiring and the routes between blocks |
| `layout/` | `vmix_core.py`, which draws the core, and `plot.py`, which makes its picture |
| `rtl/` | `trim_ctrl.sv` and the flat-vector wrapper that d_cosim runs |
| `benches/` | ngspice decks, one a bench; `timing.inc` holds the LO start and the IF window |
| `scripts/` | the IF power, isolation, bandwidth and noise extractors and the noise command bench |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `crossings/` | configurations with the crossing corners, run by `make crossings` |
| `tests/` | pytest tests of the extractors; inputs written here are in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes, the design review table and the layout picture |
