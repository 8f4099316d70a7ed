#!/usr/bin/env python3
"""Crossing runs outside CI: the short benches at process, passive, temperature and supply crossings."""

import argparse
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thrim import ngspice  # noqa: E402
CONFIG = ROOT / "signoff" / "thrim.toml"
REPORT = ROOT / "doc" / "crossings.md"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Lines of ngspice output that void a run
FATAL = re.compile(r"timestep too small|simulation\(s\) aborted|\berror\b|singular matrix|"
                   r"iteration limit|cannot recover|measure .* failed|failed to", re.IGNORECASE)
# A vector printed from another plot carries the plot's name (op2.deviation_pct)
FIGURE = re.compile(r"^\s*(?:\w+\.)*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def vlogic(self):
        # The logic rail follows the corner's speed, as in the locked corners
        return {"ss": 1.08, "ff": 1.32}.get(self.process, 1.2)

    def label(self):
        passives = "typical passives" if self.res == "typ" else f"{self.res} passives"
        return f"{self.process} {self.temp:g} C {self.vdd:g} V, {passives}"


@dataclass(frozen=True)
class Job:
    bench: str
    deck: str
    figures: tuple
    rows: dict = field(default_factory=dict, hash=False)
    params: dict = field(default_factory=dict, hash=False)
    post: str = ""
    timeout: float = 1800

    def label(self):
        extra = ", ".join(f"{key} {value}" for key, value in self.params.items())
        return f"{self.bench} ({extra})" if extra else self.bench


# Crossings of process, passives, temperature and VIN that the locked corners leave out
CROSSINGS = [
    Corner("ss_cold_1v8", "ss", -40, 1.8),
    Corner("ff_hot_1v8", "ff", 105, 1.8),
    Corner("ff_wcs_hot_1v8", "ff", 105, 1.8, "wcs", "wcs"),
    Corner("ss_bcs_cold_1v8", "ss", -40, 1.8, "bcs", "bcs"),
    Corner("sf_cold_1v8", "sf", -40, 1.8),
    Corner("sf_cold_3v6", "sf", -40, 3.6),
    Corner("sf_hot_1v8", "sf", 105, 1.8),
    Corner("sf_hot_3v6", "sf", 105, 3.6),
    Corner("fs_cold_1v8", "fs", -40, 1.8),
    Corner("fs_cold_3v6", "fs", -40, 3.6),
    Corner("fs_hot_1v8", "fs", 105, 1.8),
    Corner("fs_hot_3v6", "fs", 105, 3.6),
]

# The shortest bench of each block, with the locked or own rows that judge its figures
SHORT = [
    Job("bias_start", "benches/bias_start.sp", ("settle_us",), {"settle_us": "bias_startup"}),
    Job("startup", "benches/startup.sp", ("settle_us", "peak_v", "final_error_pct"),
        {"settle_us": "startup_settle", "peak_v": "startup_peak"}),
    Job("ready", "benches/ready.sp", ("release_v", "hold_v", "hold_margin_v", "hysteresis_v"),
        {"release_v": "ready_release", "hold_margin_v": "ready_hold", "hysteresis_v": "ready_hysteresis"}),
    Job("line", "benches/line.sp", ("deviation_pct",), {"deviation_pct": "line_1v8"}),
    Job("psrr", "benches/psrr.sp", ("psrr_dc_db", "psrr_100k_db"),
        {"psrr_dc_db": "psrr_dc", "psrr_100k_db": "psrr_100k"}, {"iload": "1e-4"}),
    Job("loop", "benches/loop.sp", ("pm_deg",), {"pm_deg": "phase_margin_mid"}, {"iload": "1e-3"},
        post="python3 benches/loop.py"),
]

# Slow VIN ramps from 0 (1 ms), a slow fall to 0 and a dip to 1.0 V and back
RAMP_CORNERS = [
    Corner("slow_cold", "ss", -40, 1.8, "wcs", "wcs"),
    Corner("sf_cold_1v8", "sf", -40, 1.8),
    Corner("sf_cold_3v6", "sf", -40, 3.6),
    Corner("fast_hot", "ff", 105, 3.6, "bcs", "bcs"),
    Corner("tt", "tt", 27, 3.3),
]
RAMPS = [
    Job("slow_ramp", "benches/slow_ramp.sp", ("peak_v", "final_v", "release_v", "hold_v", "lost_v", "hold_margin_v"),
        {"peak_v": "startup_peak", "release_v": "ready_release", "hold_margin_v": "ready_hold"}, timeout=3600),
    Job("vin_dip", "benches/vin_dip.sp", ("peak_v", "low_v", "final_v"), {"peak_v": "startup_peak"}),
    # Into dropout at full load, where the loop once latched with the gate at the bottom
    Job("vin_dip", "benches/vin_dip.sp", ("peak_v", "low_v", "final_v"), {"peak_v": "startup_peak"},
        {"vlow": 1.4, "iload": "10m"}),
]


def plan():
    """Every run, as (corner, job), in the order of the report."""
    runs = [(corner, job) for corner in CROSSINGS for job in SHORT]
    runs += [(corner, job) for corner in RAMP_CORNERS for job in RAMPS]
    return runs


def read_config(path=CONFIG):
    """Options, init lines, cell schematics and spec rows of the sign-off configuration."""
    try:
        config = tomllib.loads(path.read_text())
        limits = tomllib.loads((ROOT / config["include"]).read_text())
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from error
    files = []
    for cell in config.get("cell", []):
        if cell.get("layout"):
            # A drawn cell runs as sign-off runs it, from its extracted netlist (make extract)
            files.append(ROOT / "build" / "extracted" / f"{cell['name']}.spice")
            continue
        schematic = cell.get("schematic", [])
        files += [ROOT / name for name in ([schematic] if isinstance(schematic, str) else schematic)]
    if not files:
        raise CrossingError(f"{path}: no [[cell]] schematics")
    rows = {row["name"]: row for row in limits.get("spec", []) + config.get("spec", [])}
    spice = config.get("spice", {})
    return spice.get("options", ""), spice.get("init", []), files, rows


def stdcell_file(folder, sources):
    """The kit's sg13g2 cells that the sources name. The whole library in one include
    makes ngspice drop the rig's .nodeset line as a syntax error."""
    used = set()
    for path in sources:
        used |= set(re.findall(r"\bsg13g2_\w+", path.read_text().lower()))
    blocks = ngspice.subcircuit_blocks(STDCELLS.read_text())
    lines = ["* The kit's sg13g2 cells that the deck uses, copied by tools/crossings.py"]
    for name in sorted(used & set(blocks)):
        lines += blocks[name]
    path = folder / "stdcells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_deck(folder, corner, job, options, init, files):
    """The bench's own deck behind a header with the corner's kit libraries and the cells."""
    source = ROOT / job.deck
    if not source.is_file():
        raise CrossingError(f"{job.deck}: no such deck")
    title, *body = source.read_text().splitlines()
    lines = [f"{title} ({corner.label()})"]
    hv = f"mos_{corner.process}"
    lines += [
        f".lib {MODELS / 'cornerMOSlv.lib'} {hv}",
        f".lib {MODELS / 'cornerMOShv.lib'} {hv}",
        f".lib {MODELS / 'cornerRES.lib'} res_{corner.res}",
        f".lib {MODELS / 'cornerCAP.lib'} cap_{corner.cap}",
        f".lib {MODELS / 'cornerHBT.lib'} hbt_{corner.res}",
        f".lib {MODELS / 'cornerDIO.lib'} dio_tt",
        f".option seed=1 {options}",
        f".temp {corner.temp:g}",
    ]
    params = {"vdd": corner.vdd, "vlogic": corner.vlogic, "vref": 0.6, **job.params}
    lines += [f".param {key}={value}" for key, value in params.items()]
    lines.append(f".include {stdcell_file(folder, files + [source, ROOT / 'benches' / 'load_logic.spice'])}")
    lines += [f".include {path}" for path in files]

    # Relative includes of the deck are the project's files
    for line in body:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            line = f".include {ROOT / words[1]}"
        if line.strip().lower() == ".end":
            continue
        lines.append(line)

    # Corner values again at the end, so they win over the deck's own defaults
    lines += [f".param {key}={value}" for key, value in params.items()]
    lines.append(".end")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")

    init_dir = folder / "spice"
    init_dir.mkdir(exist_ok=True)
    start = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    start += [f"osdi {KIT / 'libs.tech' / 'ngspice' / 'osdi' / name}" for name in OSDI]
    start += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    start += list(init)
    (init_dir / ".spiceinit").write_text("\n".join(start) + "\n")


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def simulate(corner, job, base, options, init, files):
    """Run one job; its figures, or the reason it failed."""
    folder = base / corner.name / job.label().replace(" ", "_").replace("(", "").replace(")", "").replace(",", "")
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    write_deck(folder, corner, job, options, init, files)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent),
                       SPICE_USERINIT_DIR=str(folder / "spice"), SIGNOFF_DIR=str(folder))
    started = time.monotonic()
    try:
        run = subprocess.run(["nice", "-n", "5", "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                             capture_output=True, text=True, timeout=job.timeout)
        text = run.stdout + run.stderr
        if job.post and run.returncode == 0:
            post = subprocess.run(shlex.split(job.post), cwd=ROOT, env=environment,
                                  capture_output=True, text=True, timeout=600)
            text += post.stdout + post.stderr
            if post.returncode != 0:
                text += f"\npost script exit {post.returncode}\n"
    except subprocess.TimeoutExpired:
        return {"error": f"ran past {job.timeout:g} s"}, 0.0
    seconds = time.monotonic() - started
    (folder / "run.log").write_text(text)
    failures = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    figures = figures_of(text)
    missing = [name for name in job.figures if name not in figures]
    if run.returncode != 0 or failures or missing:
        reason = failures[0] if failures else f"exit {run.returncode}"
        if missing and not failures:
            reason = f"no {', '.join(missing)} printed"
        return {"error": reason[:160]}, seconds
    return {name: figures[name] for name in job.figures}, seconds


def judge(value, row):
    if row is None:
        return ""
    low, high = row.get("min"), row.get("max")
    if high is not None and value > high:
        return f"misses {row['name']} (at most {high:g})"
    if low is not None and value < low:
        return f"misses {row['name']} (at least {low:g})"
    return "met"


def report(results, command, started, finished):
    lines = [
        "# Crossing runs",
        "",
        "This file is generated by tools/crossings.py (`make crossings`); do not edit it by hand.",
        f"It was written by `{command}`, which ran from {started} to {finished} UTC with the drawn core's",
        "extracted netlist (make extract) and the other cells on the schematic with estimated wire loads,",
        "one mismatch-free run per line (seed 1), with the configuration's options and",
        "transient operating point. A limit is the row of signoff/thrim.toml or its locked limits that holds",
        "the same figure; these runs are outside CI and gate nothing.",
        "",
        "| Crossing | Bench | Figures | Verdict | CPU s |",
        "|---|---|---|---|---|",
    ]
    misses = 0
    for corner, job, figures, seconds, rows in results:
        if "error" in figures:
            text, verdict = "", f"failed: {figures['error']}"
            misses += 1
        else:
            text = ", ".join(f"{name} {value:.4g}" for name, value in figures.items())
            verdicts = [f"{name} {judge(value, rows.get(job.rows.get(name)))}"
                        for name, value in figures.items() if job.rows.get(name) in rows]
            bad = [item for item in verdicts if "misses" in item]
            misses += bool(bad)
            verdict = "; ".join(bad) if bad else "met" if verdicts else ""
        lines.append(f"| {corner.label()} | {job.label()} | {text} | {verdict} | {seconds:.0f} |")
    lines += ["", f"{len(results)} runs, {misses} failed or missed a row.", ""]
    return "\n".join(lines), misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--only", help="crossings or benches, with commas between them")
    parser.add_argument("--folder", default=ROOT / "build" / "crossings")
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--list", action="store_true")
    options = parser.parse_args(argv)
    if options.jobs > 3:
        parser.error("at most 3 simulations at once")

    runs = plan()
    if options.only:
        wanted = set(options.only.split(","))
        runs = [(corner, job) for corner, job in runs if corner.name in wanted or job.bench in wanted
                or f"{corner.name}:{job.bench}" in wanted]
    if options.list:
        for corner, job in runs:
            print(f"{corner.name:18s} {job.label()}")
        return 0
    if not runs:
        print("crossings: nothing to run", file=sys.stderr)
        return 2

    try:
        spice_options, init, files, rows = read_config()
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    missing = [path for path in files if not path.is_file()]
    if missing:
        print(f"crossings: {missing[0].relative_to(ROOT)} is missing (make extract writes a drawn cell's netlist)",
              file=sys.stderr)
        return 2
    base = Path(options.folder).resolve()
    started = time.strftime("%Y-%m-%d %H:%M", time.gmtime())

    def one(item):
        corner, job = item
        try:
            figures, seconds = simulate(corner, job, base, spice_options, init, files)
        except (CrossingError, OSError) as error:
            figures, seconds = {"error": str(error)}, 0.0
        shown = figures.get("error") or ", ".join(f"{k} {v:.4g}" for k, v in figures.items())
        print(f"{corner.name:18s} {job.label():28s} {shown}", flush=True)
        return corner, job, figures, seconds, rows

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(one, runs))

    finished = time.strftime("%Y-%m-%d %H:%M", time.gmtime())
    command = "python3 tools/crossings.py" + ("" if argv is None and len(sys.argv) == 1
                                              else " " + " ".join(sys.argv[1:] if argv is None else argv))
    text, misses = report(results, command, started, finished)
    Path(options.report).parent.mkdir(parents=True, exist_ok=True)
    Path(options.report).write_text(text)
    print(f"crossings: {len(results)} runs, {misses} failed or missed a row; see {options.report}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
