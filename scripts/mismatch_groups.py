import argparse
import concurrent.futures
import math
import os
import re
import statistics
import subprocess
from pathlib import Path

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "npn13G2", "cap_cmim"}

GROUPS = [
    "replica_fet",
    "replica_current",
    "level_shift",
    "drop_reference",
    "reference_mirror",
    "comparator",
    "dac_buffer",
    "string",
    "feed_mirror",
]

DAC_PARTS = {"XM1": "dac_pair", "XM2": "dac_pair", "XM3": "dac_load", "XM4": "dac_load",
             "XRF1": "dac_divider", "XRF2": "dac_divider", "XRV": "dac_filter"}
DROP_PARTS = {"XPA": "drop_branches", "XPB": "drop_branches", "XR0": "drop_resistors", "XMT": "drop_amplifier"}
PARTS = {"dac_buffer": {"dac_pair", "dac_load", "dac_divider", "dac_filter", "dac_other"},
         "drop_reference": {"drop_branches", "drop_resistors", "drop_diodes", "drop_amplifier", "drop_other"}}

BIAS_GEN_REFERENCE = {"XMPREF", "XRREFS", "XMNREFD"}
BIAS_GEN_OTHER = {"XMPIF", "XMPLO"}
BIAS_REF_FEED = {"XPSTR", "XPCAS", "XNFOL", "XNSNK"}


def group_of(cell, name, nodes):
    """Mismatch group of one kit device, or None for devices outside the trim."""
    upper = name.upper()
    # The extracted core renumbers its devices, so its groups are told by their nets
    if cell == "vmix_core":
        if any(node.startswith("xcmp_") or node == "icmp" for node in nodes):
            return "comparator"
        if "ishift" in nodes and "irep" in nodes:
            return "replica_fet"
        if "ishift" in nodes and "vg" in nodes:
            return "level_shift"
        if "iref" in nodes:
            return "reference_mirror"
        return None
    if cell == "bias_gen":
        if upper in BIAS_GEN_REFERENCE:
            return "reference_mirror"
        if upper == "XMNC":
            return "comparator"
        if upper in BIAS_GEN_OTHER:
            return None
        return "replica_current"
    if cell == "bias_ref":
        if upper in BIAS_REF_FEED:
            return "feed_mirror"
        if upper == "XPSH":
            return "level_shift"
        if upper == "XPDAC":
            return "dac_other"
        if upper.startswith("XQ"):
            return "drop_diodes"
        if upper.startswith("XR1"):
            return "drop_resistors"
        if re.fullmatch(r"XM\d", upper):
            return "drop_amplifier"
        return DROP_PARTS.get(upper, "drop_other")
    if cell == "dac_amp":
        return DAC_PARTS.get(upper, "dac_other")
    if cell == "bias_dac":
        if re.fullmatch(r"XR[BT]|XRS\d+", upper):
            return "string"
        return None
    return None


def switch_mismatch(text, keep):
    """Add mm_ok=0, which skips the kit's mismatch draws, to every kit device outside the groups in keep."""
    cell = ""
    counts = {}
    lines = []
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower() == ".ends":
            cell = ""
        elif words and words[0][0] in "Xx":
            model = next((word for word in words[1:] if word in KIT_DEVICES), None)
            if model is not None:
                nodes = words[1:words.index(model)]
                group = group_of(cell, words[0], nodes)
                counts[group] = counts.get(group, 0) + 1
                if group not in keep:
                    line = line.split(";")[0].rstrip() + " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n", counts


def with_mismatch(header):
    """The kit's mismatch libraries in place of the plain corners of a run without samples."""
    return [re.sub(r"\b((?:mos|res|cap|hbt)_[a-z]+)$", r"\1_mismatch", line) if line.startswith(".lib") else line
            for line in header]


def move_corner(header, corner):
    """The header of another corner: process, vdd, temperature and passives (typ, bcs or wcs)."""
    process, vdd, temp, passives = corner.split(",")
    moved = []
    for line in header:
        line = re.sub(r"mos_\w\w_mismatch", f"mos_{process}_mismatch", line)
        line = re.sub(r"(res|cap|hbt)_\w+_mismatch", rf"\1_{passives}_mismatch", line)
        line = re.sub(r"dio_\w+", f"dio_{process}", line)
        line = re.sub(r"^\.temp .*", f".temp {temp}", line)
        line = re.sub(r"^\.param vdd=.*", f".param vdd={vdd}", line)
        moved.append(line)
    return moved


def header_and_top(run_deck):
    """The kit header and the top-level subcircuits of a signoff trim run."""
    header = []
    top = []
    inside = False
    for line in run_deck.read_text().splitlines():
        words = line.split()
        if not header or not header[-1].startswith(".include cells.spice"):
            header.append(line)
            continue
        if words[:1] == [".subckt"] and words[1] in ("vmix_top", "vmix_wires"):
            inside = True
        if inside:
            top.append(line)
        if words[:1] == [".ends"]:
            inside = False
    return header, top


# The bits of the code in the vector trial, driven from the bench, and the operating point there
APPLY_TRIAL = """  let level4 = supply * floor(trial / 16)
  let level3 = supply * (floor(trial / 8) - 2 * floor(trial / 16))
  let level2 = supply * (floor(trial / 4) - 2 * floor(trial / 8))
  let level1 = supply * (floor(trial / 2) - 2 * floor(trial / 4))
  let level0 = supply * (trial - 2 * floor(trial / 2))
  alter vb4 dc = $&level4
  alter vb3 dc = $&level3
  alter vb2 dc = $&level2
  alter vb1 dc = $&level1
  alter vb0 dc = $&level0
  op"""

BENCH = """
* SUPPLY, REFERENCE AND CODE
VDD vdd 0 {vdd}
IREF 0 iref 50u
XTOP rf lo ifp ifn iref b4 b3 b2 b1 b0 strobe cmp vdd 0 vmix_top
RLO lo 0 50
RRF rf 0 50
RLOAD ifp ifn 100
VB4 b4 0 0
VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0
VSTROBE strobe 0 0
.csparam supply={vdd}
.save v(xtop.vg) v(xtop.irep) v(xtop.irefr) v(xtop.ishift) vdd#branch

.control
* SEARCH BY OPERATING POINTS
set code = 0
foreach weight 16 8 4 2 1
  let trial = $code + $weight
APPLY_TRIAL
  let difference = v(xtop.irep) - v(xtop.irefr)
  if $weight eq 16
    let vg16 = v(xtop.vg)
    let supply_ma = -vdd#branch * 1000
    echo "vg16 = $&vg16"
    echo "supply_ma = $&supply_ma"
  end
  if difference ge 0
    set code = "$&trial"
  end
end
echo "code = $code"

* BRACKET
* The replica meets the reference between the code found and the next one up, or beyond code 0 or 31.
* Vectors die with each operating point's plot, so the readings are kept as variables.
set low = $code
if $code gt 30
  set low = 30
end
foreach step 0 1
  let trial = $low + $step
APPLY_TRIAL
  let difference = v(xtop.irep) - v(xtop.irefr)
  let vg = v(xtop.vg)
  let gate = v(xtop.ishift)
  set difference$step = "$&difference"
  set vg$step = "$&vg"
  set gate$step = "$&gate"
  let reference = v(xtop.irefr)
  set reference$step = "$&reference"
end
let fraction = $difference0 / ($difference0 - $difference1)
let code_exact = $low + fraction
let vg_needed = $vg0 + fraction * ($vg1 - $vg0)
let step_mv = ($vg1 - $vg0) * 1000
let shift_mv = ($gate0 - $vg0) * 1000
let difference_step_mv = ($difference0 - $difference1) * 1000
let reference_mv = $reference0 * 1000
let step_pct = 100 * ($difference0 - $difference1) / $reference0
* A drop reference left in its low-current state shows as a level shift near 100 mV
if shift_mv lt 150
  echo "error: level shift $&shift_mv mV, the drop reference is not running"
  quit 1
end
echo "code_exact = $&code_exact"
echo "vg_needed = $&vg_needed"
echo "step_mv = $&step_mv"
echo "shift_mv = $&shift_mv"
echo "difference_step_mv = $&difference_step_mv"
echo "reference_mv = $&reference_mv"
echo "step_pct = $&step_pct"
.endc
.end
""".replace("APPLY_TRIAL", APPLY_TRIAL)


def run_one(job):
    folder, spiceinit = job
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)", result.stdout, re.M):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    return folder, figures


def sigma(values):
    return statistics.stdev(values) if len(values) > 1 else math.nan


def main():
    parser = argparse.ArgumentParser(description="trim code spread with one group's mismatch at a time, by operating points")
    parser.add_argument("--base", required=True, type=Path, help="folder of one signoff trim run (header and cells)")
    parser.add_argument("--spiceinit", required=True, type=Path, help="folder of signoff's .spiceinit for that run")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--groups", default=",".join(GROUPS + ["all"]))
    parser.add_argument("--seeds", default="1-20")
    parser.add_argument("--corner", help="process,vdd,temp,passives in place of the base run's corner")
    parser.add_argument("--nominal", action="store_true", help="no mismatch at all, one run")
    parser.add_argument("--search", action="store_true", help="the base run's own deck (the whole search) in place of operating points")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()

    first, last = (int(number) for number in args.seeds.split("-"))
    seeds = range(first, last + 1)
    header, top = header_and_top(args.base / "run.sp")
    header = with_mismatch(header)
    if args.corner:
        header = move_corner(header, args.corner)
    if args.nominal:
        args.groups = "none"
        seeds = range(1, 2)
    cells = (args.base / "cells.spice").read_text()

    jobs = []
    devices = {}
    for group in args.groups.split(","):
        keep = set(GROUPS) if group == "all" else {group}
        keep = set().union(*(PARTS.get(name, {name}) for name in keep))
        text, counts = switch_mismatch(cells, keep)
        devices[group] = sum(counts.get(name, 0) for name in keep)
        for seed in seeds:
            folder = args.out / group / f"seed_{seed}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "cells.spice").write_text(text)
            if args.search:
                deck = with_mismatch((args.base / "run.sp").read_text().splitlines())
                (folder / "run.sp").write_text(re.sub(r"seed=\d+", f"seed={seed}", "\n".join(deck) + "\n"))
                for cosim in args.base.glob("cosim*"):
                    (folder / cosim.name).write_bytes(cosim.read_bytes())
                    (folder / cosim.name).chmod(cosim.stat().st_mode)
            else:
                deck = [re.sub(r"seed=\d+", f"seed={seed}", line) for line in header]
                (folder / "run.sp").write_text("trim code by operating points, one mismatch group\n"
                                               + "\n".join(deck[1:] + top) + "\n" + BENCH)
            jobs.append((folder, args.spiceinit.resolve()))

    results = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for folder, figures in pool.map(run_one, jobs):
            results[folder] = figures

    if len(seeds) == 1:
        for group in args.groups.split(","):
            figures = results[args.out / group / f"seed_{seeds[0]}"]
            print(group + ": " + ", ".join(f"{name} {value:g}" for name, value in figures.items()))
        return

    print("group,devices,samples,failed,code_sigma,code_exact_sigma,vg_sigma_mv,vg16_sigma_mv,vg_needed_sigma_mv,step_mv")
    for group in args.groups.split(","):
        rows = [results[args.out / group / f"seed_{seed}"] for seed in seeds]
        good = [row for row in rows if "code" in row]
        codes = [row["code"] for row in good]
        exact = [row.get("code_exact", math.nan) for row in good]
        vg16 = [row.get("vg16", math.nan) * 1000 for row in good]
        needed = [row.get("vg_needed", math.nan) * 1000 for row in good]
        step = statistics.mean(row.get("step_mv", math.nan) for row in good) if good else math.nan
        print(f"{group},{devices[group]},{len(good)},{len(rows) - len(good)},{sigma(codes):.2f},{sigma(exact):.2f},{sigma(exact) * step:.2f},"
              f"{sigma(vg16):.2f},{sigma(needed):.2f},{step:.2f}")


if __name__ == "__main__":
    main()
