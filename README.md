# veeband-trimmed-downmixer

A 60 GHz singly balanced resistive downconversion mixer, a hard macro for IHP SG13G2. A single-ended V-band RF input is converted to a differential 1 GHz IF that drives 100 ohm. Two sg13_lv nMOS are pumped in the ohmic region by an npn13G2 LO buffer through a lumped balun. Their drains carry no DC bias, so the mixer itself draws no current and adds little flicker noise. A resistively loaded npn13G2 pair amplifies the IF. Each drain reaches the pair through a coil that looks open at 60 GHz, and the pair's bias comes partly from the drop reference's dVBE share, so that its gain holds over temperature and the resistor corner.

The gate bias VG sets the channel resistance and so the conversion gain. A production trim holds it: a StrongARM comparator compares a replica FET at 200 uA with the drop on an rppd reference, and a SystemVerilog binary search steps a 5-bit rppd DAC until the comparator flips. The reference carries a current from an on-chip drop reference, so its drop (about 118 mV) is free of the resistor corner, and the target, that drop over the replica's current, is about 600 ohm at every corner. The replica's 200 uA comes from IREF, so the target scales as 1/IREF, and IREF must be set by a precise resistor off chip. The search runs once after reset, before LO and RF are applied.

## Block diagram

```
 LO ──► lo_buffer (50 ohm rppd, tap, VBE bias, coil) ──► Q1 ──► Cb ──► lo_balun ══► gates of M1, M2
                                                       (core)            │ centre tap = VG
 RF ──► rf_match ──► Crf ──┬── Ctie1 ── M1 drain ──┐
                   (core)  │                       ├──► if_amp (coil, Cin LO trap, npn pair) ──► IFP, IFN (100 ohm diff)
                    Rbleed └── Ctie2 ── M2 drain ──┘
 IREF ──► bias_gen ──► replica, reference, level shift, DAC string, IF and LO biases
 CLK, RSTN ──► trim_ctrl ── b[4:0], strobe ──► bias_dac ──► VG
                   ▲
                   └── cmp ◄── strongarm ◄── replica drain against the reference drop
```

The drawn core `vmix_core` holds the mixer pair, the coupling and tie capacitors, the RF bleed resistor, the replica with its reference, the comparator and Q1. It is drawn by `layout/vmix_core.py` from the PDK's device cells and measures 205 x 72 um. The coils, the balun and the RF match `rf_match` (a series coil and a 118 GHz trap at the pin) are lumped models with Q of 10 at 60 GHz outside the core (ideal L with its series loss, because the PDK has no inductor model).

The comparator is an always-on pMOS preamplifier ahead of a small StrongARM, drawn as one half and its mirror image about its axis. The drop reference (`bias_ref` in `circuits/bias_gen.spice`) carries dVBE over one rppd plus VBE over another in each branch. The comparator's reference and the DAC string each take a copy of that current through a mirror whose drain is held at the branches' own voltage, and the replica's level shift takes a plain copy, so every drop on a matched rppd is free of the resistor corner. Reset is released 380 ns after power-up, the search ends at 0.97 us, and LO and RF start at 1.2 us.

![vmix_core layout](doc/vmix_core_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| RF | in | 60 GHz, from 50 ohm, matched; about 10 kohm to VSS at DC |
| LO | in | 59 GHz, 0 dBm from 50 ohm, terminated on chip |
| IFP, IFN | out | 1 GHz IF into 100 ohm differential |
| IREF | in | 50 uA sourced into the pin |
| CLK | in | 50 MHz trim clock |
| RSTN | in | active-low reset, starts the search |
| DONE, RANGE_ERR | out | search finished; search ended at code 0 or 31 with no change in the comparator's answer |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results

Every figure below comes from the `signoff run` of both configurations in CI's script (`.ci/run`) on a clean clone at commit 404064d, with the core extracted and the other blocks as schematics, except the rows marked model, which come from the Verilog-A model fitted in the same run, and the logic rows. It ran at the corners of the specification: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, wcs passives and HBT) and fast_hot (ff, 1.32 V, 85 C, bcs). Runs use fixed seeds, so `signoff sim` of the same bench at one corner gives the same numbers. The datasheet (`doc/datasheet.md`) lists every row at each corner, with its curves and the figures an integrator needs beyond the rows.

| Figure (bench) | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| IF power from -30 dBm RF, dBm (chip) | at least -34 | -26.51 | -26.92 | -26.47 |
| Conversion gain, dB (chip) | at least -4 | 3.49 | 3.08 | 3.53 |
| Gain spread across corners, dB (chip) | at most 3 | 0.44 | | |
| Input 1 dB compression, dBm (model: Verilog-A model) | at least -8 | -4.47 | -5.16 | -3.51 |
| Model gain less the transistors' chain gain at -30 dBm, dB (model) | within +-1 | -0.04 | -0.04 | -0.07 |
| LO-to-RF isolation, dB (chip; 8 mismatch samples at tt, 3 ns after the LO start at a code set by operating points) | at least 25 | 46.1 to 48.6 | | |
| Supply power, mW (chip) | at most 28 at tt | 19.28 | | |
| IF -3 dB bandwidth, GHz (ifbw) | at least 2, stretch 3 | 3.70 | 3.40 | 3.92 |
| RF return loss at 60 GHz, dB (chip) | at least 10 (project) | 24.4 | 25.7 | 23.4 |
| Worst RF return loss of the tones from 57 to 64 GHz, dB (ifbw) | at least 10 (project) | 17.7 | 16.8 | 17.9 |
| Second LO harmonic at the RF pin, dBm (chip) | at most -40 (project) | -52.9 | -46.7 | -47.9 |
| LO at the IF port, dBm (chip) | at most -45 | -52.7 | -47.8 | -47.2 |
| Replica error, 10 mismatch samples, % (trim) | within +-20 (+-10 project) | -3.0 to 4.8 | -2.4 to 6.6 | -5.3 to 4.9 |
| Trim code, 10 samples (trim) | 2 to 29 (project) | 12 to 18 | 19 to 25 | 4 to 11 |
| Trim code of the chip's own search (chip) | | 15 | 22 | 8 |
| Replica error at the chip's own search, % (chip) | within +-20 | 2.91 | 2.07 | 0.07 |
| Replica current at that code, uA (chip) | 198 to 202 | 199.97 | 198.74 | 201.28 |
| Reference drop at that code, mV (chip) | 113.3 to 120.3 | 116.68 | 117.40 | 116.10 |
| IF in its window less the nanosecond before, dB (chip) | within +-0.02 | 0.0005 | 0.0028 | 0.0010 |
| Comparator offset without mismatch, mV (cmpoffset) | within +-0.3 | -0.10 | -0.09 | -0.16 |
| Comparator offset, 10 mismatch samples, mV (cmpoffset) | within +-3 | -1.11 to 0.99 | -0.79 to 0.98 | -1.76 to 0.98 |
| Q1 peak VCE, V (chip) | at most 1.4 | 1.23 | 1.10 | 1.36 |
| Q1 least VCB, V (chip) | at least -0.4 | -0.13 | -0.30 | 0.08 |
| DAC buffer phase margin, deg (dacloop) | at least 45 | 63.3 | 64.9 | 60.5 |
| Drop reference phase margin, deg (refloop) | at least 45 | 76.6 | 72.7 | 80.6 |
| Level-shift current after a 200 us IREF ramp, uA (startup) | 15 to 27 | 20.5 | 18.9 | 22.3 |
| SSB noise figure, estimate from frozen-LO .noise, dB (noise) | at most 16 (stretch) | 14.43 | 13.38 | 15.86 |
| Core LO-to-RF isolation, 8 samples, dB (core, vmix_core alone) | at least 25 | 44.5 to 46.8 | | |

| Logic figure (bench) | Limit | Value |
|---|---|---|
| Failed checks of the controller's two Icarus benches (ctrl) | 0 | 0 |
| DRC and antenna violations after routing (flow) | 0 | 0 |
| Setup slack at 50 MHz, slow corner, 5 % derate, ns (flow) | at least 0 | 14.58 |
| Hold slack, fast corner, 5 % derate, ns (flow) | at least 0 | 0.176 |

The search ends 0.97 us after power-up, or about 1.09 us when it ends at code 0 and strobes it once more. The whole CI script, on a clean clone with an empty HOME on 8 cores, took 40 min 29 s of wall time and 187 CPU-minutes (user 185.8 plus system 1.2) at 87e5a0a, alone on the machine, and ended SIGNOFF PASS on both configurations. That is over the project's budget of 25 minutes and 180 CPU-minutes. The design notes (CI cost, third pass) give the cause found so far, the order of ngspice's sparse solver chosen at the operating point with IREF at zero, the changes made and each bench's runs and seconds; one trim sample (slow_cold, sample 7) alone took 1,711 s in that run. The last run within the budget was at 2f47e4b (21 min 21 s, 128 CPU-minutes, both configurations SIGNOFF PASS), before the RF match, the IF input coil and the IF bias from the dVBE share. The drawn core is clean in DRC, matches in LVS, and is simulated from its extracted netlist (`signoff/vmix_core.toml`, SIGNOFF PASS). Every planted fault is caught: a Miller capacitor tied to the DAC buffer's mirror diode fails `dac_phase_margin` (3.1 deg at fast_hot), two open fingers of each mixer FET fail LVS, the IF pair's base-bias resistors drawn ten times too long fail `model_agreement` (+1.17 dB at slow_cold, +0.60 to +1.17 dB over the corners), and a range check at the top end that reads the code register, which still holds the trial bit, instead of the code just decided fails `ctrl_bench_failures`.

`signoff/pending` lists every open item with its reason, and CI prints that list. Three cases are open: the level-shift mirror, which leaves saturation above about code 25 at 1.08 V and moves the gain by 0.03 to 0.08 dB at the top codes; the gain's spread over the ten crossings (2.6 dB against a goal of 1.5 dB); and the LO at the IF port at the two cold crossings with bcs passives (-44.9 and -45.1 dBm against -45 dBm).

## Tools

The project needs these tools on the PATH, as installed on the `chip` machines:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`.
- ngspice 45 with XSPICE and d_cosim, and Icarus Verilog 13 (`iverilog`, `vvp`) with its `ivlng` library.
- OpenVAF, which the model bench calls to compile `model/vmix.va` for ngspice.
- KLayout with the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2` (its PCells draw the core, and `signoff` runs the PDK's DRC deck, Magic and netgen on it).
- Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, which `flow/run.sh` runs on `trim_ctrl` with the kit's platform. The flow's `make lvs` fails as installed: it exits 0 and only writes "LVS not supported on this platform", so it is not run, and `signoff`'s own checks stand.
- Python 3.11 with numpy, scipy, matplotlib, scikit-rf and pytest (`requirements.txt`).

## Set-up and use

Two commands do all the set-up on a fresh machine:

```
make sim      # draws the core, then one whole-chip run at the typical corner, printing its figures
make check    # pytest, then signoff run on every configuration in signoff/
```

`make sim` runs the chip bench once, without its eight isolation samples, which stay in `make check`; it takes about 7 to 9 minutes on one core (about 60 k points at tt, extracted core). `make bench BENCH=trim CORNER=slow_cold` runs any one bench at one corner. `make crossings` runs the block benches at the crossings of the specification's ranges (outside CI) and writes `build/crossings/table.md`, which ends with the trim's nominal code at each crossing. `make mismatch-groups` splits the trim code's mismatch spread at tt into the shares of its device groups (outside CI). `make plot` redraws `doc/vmix_core_layout.png` and the comparator alone, `doc/comparator_layout.png`. CI runs `.ci/run`, which installs the Python packages and calls `make check`.

The datasheet's records are made outside CI and committed under `doc/records/`, each naming on its first line the target that wrote it: `make compression` and `make ifgain` drive the fitted model over the whole compression curve and the IF band, and `make records` runs the forced-code gain, chip, trim, DAC transfer and IF response records at the three corners, the search at IREF 5 % either side of nominal (`make record-trim-iref`) and the IF's settling over 60 ns after the LO start at tt (`make record-settling`). `make datasheet-plots` draws the curves from them, and `make datasheet-table RUN="..."` writes the table of a `signoff run` into the datasheet.

There are two configurations. `signoff/downmixer.toml` (kind models) holds every row of the specification and simulates the extracted core with the other blocks as schematics; its `model` bench fits and runs the Verilog-A model, `ctrl` runs the controller's Icarus benches and `flow` the OpenROAD flow. `signoff/vmix_core.toml` (kind analog) checks the drawn core alone: DRC, LVS, capacitance extraction and the core's own LO-to-RF isolation.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE; `vmix_top.spice` is wiring and the routes between blocks |
| `layout/` | `vmix_core.py`, which draws the core, and `plot.py`, which makes its pictures |
| `rtl/` | `trim_ctrl.sv` and the flat-vector wrapper that d_cosim runs |
| `model/` | `vmix.va`, the Verilog-A model of conversion gain, compression, IF roll-off and LO-to-RF isolation |
| `flow/` | the OpenROAD flow's configuration and constraints for `trim_ctrl`, and `run.sh`, which starts it |
| `records/` | the configuration of the datasheet's records, run outside CI |
| `benches/` | ngspice decks, one a bench; `timing.inc` holds the LO start and the IF window |
| `scripts/` | the IF power, isolation, bandwidth and noise extractors, the model, controller and flow command benches, the model fit, and the record, plot and table scripts of the datasheet |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `crossings/` | configurations with the crossing corners, run by `make crossings` |
| `tests/` | pytest tests of the extractors, the fit and the scripts; the controller's Icarus benches in `tests/ctrl/`; inputs written here are in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet with its curves and records, the design notes and the design review table |
