import math
import re

from vmix_measure import MeasureError

CONTRIBUTION_LINE = re.compile(r"^onoise_(\S+) = (\S+)\s*$")
GROUPS = [
    "source",
    "match",
    "crf_ties",
    "pair",
    "if_input",
    "base_bias",
    "if_pair",
    "if_degeneration",
    "if_loads",
    "if_bias_reference",
    "if_input_filters",
    "if_lo_trap",
    "lo_path",
    "bias_gen",
    "gate_bias_dac",
    "gate_sources",
    "core_other",
]

# IF AMPLIFIER INSTANCES BY NAME
IF_AMP_GROUPS = [
    (r"(rin[pn]|xrin[pn]|xrt[pn])$", "if_input"),
    (r"xrb[pn]$", "base_bias"),
    (r"xq[pn]\d+$", "if_pair"),
    (r"xre[pn]\d+$", "if_degeneration"),
    (r"xrl[pn]$", "if_loads"),
    (r"(xqref|xreref|xrx\d+|xcx)$", "if_bias_reference"),
    (r"(xcin[pn]|rcin[pn]|xcac[pn])$", "if_input_filters"),
    (r"(xct[pn]|rtrap[pn]|xrtrap)$", "if_lo_trap"),
]


def device_totals(text):
    """Each noise generator's total output density, V/rtHz, from a noise1 plot printed with ptspersum.

    ngspice prints a device's total and then its generators under the total's name plus a suffix,
    so a name that extends a printed total is one of its parts and is left out.
    """
    densities = {}
    for line in text.splitlines():
        match = CONTRIBUTION_LINE.match(line.strip())
        if not match or match[1] == "spectrum":
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"unreadable contribution line '{line.strip()}'") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"contribution {match[1]} is {value}")
        densities.setdefault(match[1], value)
    if not densities:
        raise MeasureError("no device contributions in the noise output")
    names = sorted(densities)
    totals = {}
    for index, name in enumerate(names):
        parent = next((other for other in reversed(names[:index]) if name.startswith(other + "_")), None)
        if parent is None:
            totals[name] = densities[name]
    return totals


def instance_path(generator):
    """'n.xif.xrbn.nr1' -> 'xif.xrbn.nr1': the generator's path without its device letter."""
    parts = generator.split(".")
    return ".".join(parts[1:]) if len(parts) > 1 else parts[0]


def core_nets(netlist_text):
    """Nets of every device line of vmix_core, by instance name in lower case."""
    nets, inside = {}, False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "vmix_core"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0].lower() in "xrcmq":
            terminals = [word for word in words[1:] if "=" not in word]
            nets[words[0].lower()] = ([net.lower() for net in terminals[:-1]], terminals[-1].lower() if terminals else "")
    return nets


def core_group(instance, nets):
    """Group of a core device, from its nets where the core is extracted, else from its schematic path."""
    path = instance.split(".")
    if path[0] == "xpair":
        return "pair" if path[1].startswith("xm") else "crf_ties"
    if path[0] == "xcrf":
        return "crf_ties"
    if path[0] in ("xq1", "xcb"):
        return "lo_path"
    if path[0] in nets:
        terminals, model = nets[path[0]]
        if "nmos" in model and {"d1", "d2"} & set(terminals) and {"lop", "lon"} & set(terminals):
            return "pair"
        if "rfi" in terminals:
            return "crf_ties"
        if "coll" in terminals:
            return "lo_path"
    return "core_other"


def group_of(generator, nets):
    path = instance_path(generator).split(".")
    top = path[0]
    if top == "rrf":
        return "source"
    if top in ("rgp", "rgn"):
        return "gate_sources"
    if top in ("rlo", "rbal", "xlobuf"):
        return "lo_path"
    if top == "xmatch":
        return "match"
    if top == "xbias":
        return "bias_gen"
    if top in ("xdac", "xcvg"):
        return "gate_bias_dac"
    if top == "xcore" and len(path) > 1:
        return core_group(".".join(path[1:]), nets)
    if top == "xif" and len(path) > 1:
        for pattern, group in IF_AMP_GROUPS:
            if re.match(pattern, path[1]):
                return group
    return "core_other" if top == "xcore" else "other"


def group_powers(texts, nets):
    """Mean output noise power of each group over the frozen phases, V^2/Hz."""
    powers = {}
    for text in texts:
        for generator, density in device_totals(text).items():
            group = group_of(generator, nets)
            powers[group] = powers.get(group, 0.0) + density ** 2 / len(texts)
    return powers
