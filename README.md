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

The drawn core `vmix_core` holds the mixer pair, the coupling and tie capacitors, the RF bleed resistor, the replica with its reference, the StrongARM and Q1. The coils and the balun are lumped models with Q of 10 at 60 GHz outside the core (ideal L with its series loss, because the PDK has no inductor model).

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

RESULTS_TABLE

## Tools

The project needs these tools on the PATH, as installed on the `chip` machines:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`.
- ngspice 45 with XSPICE and d_cosim, and Icarus Verilog 13 with its `ivlng` library.
- The IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.
- Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest (`requirements.txt`).

## Set-up and use

Two commands do all the set-up on a fresh machine:

```
make sim      # the whole-chip bench at the typical corner, printing its figures
make check    # pytest, then signoff run signoff/downmixer.toml
```

`make bench BENCH=trim CORNER=slow_cold` runs any one bench at one corner. CI runs `.ci/run`, which installs the Python packages and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE; `vmix_top.spice` is wiring only |
| `rtl/` | `trim_ctrl.sv` and the flat-vector wrapper that d_cosim runs |
| `benches/` | ngspice decks, one a bench |
| `scripts/` | the IF power, isolation and bandwidth extractors run after the decks |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the extractors; inputs written here are in `tests/cases/` |
| `doc/` | design notes and the design review table |
