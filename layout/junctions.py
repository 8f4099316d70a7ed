# Drawn junction areas and perimeters of thrim_core's transistors, from the extracted netlist
# Usage: python3 layout/junctions.py [EXTRACTED] [--write]   (--write puts them into the schematic)
import re
import sys
from collections import defaultdict

EXTRACTED = "build/extracted/thrim_core.spice"
SCHEMATIC = {"xbias": "spice/thrim_bias.spice", "xea": "spice/thrim_ea.spice"}


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    match = re.fullmatch(r"([-0-9.e+]+)([fpnum]?)", text)
    return float(match.group(1)) * scale[match.group(2)]


def transistors(lines):
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_hv_"):
            yield words[0], words[1:5], words[5], {k: v for k, v in (w.split("=") for w in words[6:] if "=" in w)}


def instance_nets(instance):
    """The nets that thrim_core wires to one of its two subcircuits."""
    for line in open("spice/thrim_core.spice"):
        words = line.split()
        if words and words[0] == instance:
            return words[1:-1]
    raise SystemExit("spice/thrim_core.spice has no instance %s" % instance)


def main():
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    extracted = open(args[0] if args else EXTRACTED).read().splitlines()

    # fingers keyed by model, gate, bulk and the unordered source/drain pair
    drawn = defaultdict(lambda: defaultdict(float))
    for name, (d, g, s, b), model, params in transistors(extracted):
        key = (model, g, b, frozenset((d, s)), number(params["l"]))
        for side, net in (("d", d), ("s", s)):
            drawn[key][side + ":" + net + ":a"] += number(params["a" + side])
            drawn[key][side + ":" + net + ":p"] += number(params["p" + side])

    for prefix, path in SCHEMATIC.items():
        text = open(path).read()
        ports = None
        for line in text.splitlines():
            if line.startswith(".subckt"):
                ports = line.split()[2:]
        inner = {p: p for p in ports}
        core_ports = instance_nets(prefix)
        outer = dict(zip(ports, core_ports))
        rewritten = []
        for line in text.splitlines():
            found = list(transistors([line]))
            if not found:
                rewritten.append(line)
                continue
            name, nets, model, params = found[0]
            d, g, s, b = (outer.get(n, inner.get(n, prefix + "_" + n)) for n in nets)
            key = (model, g, b, frozenset((d, s)), number(params["l"]))
            if key not in drawn:
                print("%s.%s: not found in the extracted netlist" % (prefix, name))
                rewritten.append(line)
                continue
            sums = drawn[key]
            # each terminal's share; a device whose source is its drain (none here) would count twice
            values = {"ad": sums.get("d:%s:a" % d, 0) + sums.get("s:%s:a" % d, 0),
                      "as": sums.get("d:%s:a" % s, 0) + sums.get("s:%s:a" % s, 0),
                      "pd": sums.get("d:%s:p" % d, 0) + sums.get("s:%s:p" % d, 0),
                      "ps": sums.get("d:%s:p" % s, 0) + sums.get("s:%s:p" % s, 0)}
            old = {k: number(params[k]) for k in values}
            print("%-14s %s" % (prefix + "." + name, "  ".join(
                "%s %.3g -> %.3g" % (k, old[k] * (1e12 if k[0] == "a" else 1e6),
                                     values[k] * (1e12 if k[0] == "a" else 1e6)) for k in ("as", "ad", "ps", "pd"))))
            for k, v in values.items():
                unit = ("%.3gp" % (v * 1e12)) if k[0] == "a" else ("%.4gu" % (v * 1e6))
                line = re.sub(r"\b%s=\S+" % k, "%s=%s" % (k, unit), line)
            rewritten.append(line)
        if "--write" in sys.argv:
            open(path, "w").write("\n".join(rewritten) + "\n")


main()
