#!/usr/bin/env python3
"""Model bench: block runs at the corner fill the Python model, which is then set against the transistors' trim."""

import importlib.util
import os
import sys
import time
from pathlib import Path

ROOT = Path(os.path.abspath(__file__)).parents[1]
sys.path.insert(0, str(ROOT))

from thrim import model, ngspice, trim  # noqa: E402


def _load_trim_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim_bench = _load_trim_bench()

# Select lines of the ladder run sit at the clamped rail's level
RAIL_V = 2.7
LADDER_VOUT = 1.2

# Feedback fractions of the gain sweeps: the taps of t = -16 and t = +15
RATIO_ENDS = (0.5 / (1 + trim.STEP * trim.CODE_MIN), 0.5 / (1 + trim.STEP * trim.CODE_MAX))
RATIO_STEPS = 4

# PATH indices (see benches/trim.py) of the PSRR loads at 3.3 V: 1, 0.1 and 10 mA
PSRR_POINTS = {1e-3: 0, 1e-4: 1, 1e-2: 2}
AC_RANGE = "dec 20 1 100meg"
NOISE_RANGE = "dec 20 1 1meg"


def note(text):
    print(f"model: {text}", file=sys.stderr)


def tap_name(code):
    return f"tap{code}".replace("-", "m")


def header_lines(header, netlist, title):
    return [f"* {title}", f".include {header}", f".include {netlist}"]


# Ladder

def write_ladder_deck(run_dir, header, netlist):
    lines = header_lines(header, netlist, "Thrim model bench: ladder fraction at every tap")
    lines += [f"vout vout 0 dc {LADDER_VOUT!r} ac 1"]
    for bit in range(4, -1, -1):
        lines += [f"vs{bit} s{bit} 0 dc 0", f"vsb{bit} sb{bit} 0 dc {RAIL_V!r}"]
    lines += ["xladder vout 0 fb s4 s3 s2 s1 s0 sb4 sb3 sb2 sb1 sb0 thrim_ladder", ".end"]
    deck = run_dir / "ladder.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def select(session, code):
    for bit, level in zip(range(4, -1, -1), trim.gray_select(code)):
        session.command(f"alter vs{bit} dc = {RAIL_V * level!r}")
        session.command(f"alter vsb{bit} dc = {RAIL_V * (1 - level)!r}")


def op(session, names, where):
    try:
        session.command("op")
        return session.values(names)
    except ngspice.NgspiceError as error:
        raise ngspice.NgspiceError(f"{where}: {error}") from None


def ladder_ratios(session, deck):
    """fb / VOUT at every code and temperature, through the tap tree as the amplifier sees it."""
    session.load(deck)
    ratios = {}
    for temp in model.TEMPS:
        session.command(f"option temp = {temp!r}")
        ratios[temp] = {}
        for code in model.CODES:
            select(session, code)
            values = op(session, ["v(fb)", "v(vout)"], f"ladder at t {code:+d}, {temp:g} C")
            ratios[temp][code] = values["v(fb)"] / values["v(vout)"]
    return ratios


def ladder_taps(session):
    """Every tap's fraction of VOUT in the loaded ladder at 27 C, bottom tap first."""
    session.command(f"option temp = {model.TRIM_TEMP!r}")
    names = [f"v(xladder.{tap_name(code)})" for code in reversed(model.CODES)]
    values = op(session, names + ["v(vout)"], "ladder taps")
    return [values[name] / values["v(vout)"] for name in names]


def ladder_noise(session, run_dir):
    """Noise density squared at the tap of t = 0 with VOUT held, 27 C."""
    session.command(f"option temp = {model.TRIM_TEMP!r}")
    select(session, 0)
    return noise_spectrum(session, run_dir / "ladder_noise.txt", "v(fb)", "vout", "ladder noise")


def noise_spectrum(session, path, output, source, where):
    path.unlink(missing_ok=True)
    try:
        session.command("destroy all")
        session.command(f"noise {output} {source} {NOISE_RANGE}")
        session.command("setplot noise1")
        session.command("let density = onoise_spectrum * onoise_spectrum")
        session.command(f"wrdata {path} density")
    except ngspice.NgspiceError as error:
        raise ngspice.NgspiceError(f"{where}: {error}") from None
    return read_spectrum(path, where)


def read_spectrum(path, where):
    try:
        text = path.read_text()
    except OSError as error:
        raise ngspice.NgspiceError(f"{where}: {error}") from None
    try:
        return model.spectrum_from_wrdata(text)
    except model.ModelError as error:
        raise ngspice.NgspiceError(f"{where}: {path.name}: {error}") from None


# Loop around the core

def loop_subcircuit():
    """thrim_blocks with the amplifier's FB on a port of its own (FBLOOP), as thrim_loop.
    The ladder stays in place as VOUT's load, its tap driving only its own tree."""
    blocks = ngspice.subcircuit_blocks((ROOT / "spice" / "thrim.spice").read_text())
    if "thrim_blocks" not in blocks:
        raise RuntimeError("spice/thrim.spice has no thrim_blocks")
    lines = list(blocks["thrim_blocks"])
    lines[0] = lines[0].replace("thrim_blocks", "thrim_loop", 1) + " FBLOOP"
    lines[-1] = ".ends thrim_loop"
    cores = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == "xcore"]
    if len(cores) != 1:
        raise RuntimeError(f"thrim_blocks has {len(cores)} xcore lines")
    words = lines[cores[0]].split()
    feedback = [index for index, word in enumerate(words) if word.lower() == "fb"]
    if len(feedback) != 1:
        raise RuntimeError(f"xcore names fb {len(feedback)} times: {lines[cores[0]]!r}")
    words[feedback[0]] = "FBLOOP"
    lines[cores[0]] = " ".join(words)
    return lines


def write_loop_deck(run_dir, header, netlist, hint):
    stdcells = trim_bench.stdcell_file(Path(netlist).read_text(), run_dir)
    lines = header_lines(header, netlist, "Thrim model bench: the regulator with its amplifier fed back from exactly 0.5 VOUT")
    if stdcells:
        lines.append(f".include {stdcells}")
    lines += [f".include {path}" for path in trim_bench.TOP_FILES] + [""] + loop_subcircuit() + [""]
    lines += trim_bench.supply_lines(" ac 1") + [
        "",
        "* Feedback fraction as a source, so a DC sweep can move it",
        f"vratio ratio 0 dc {model.LOOP_RATIO!r}",
        "bfeedback fbloop 0 V = v(vout) * v(ratio)",
    ]
    lines += trim_bench.trim_driver_lines() + [
        "* Trim logic in its reset view, since the bench holds it in reset",
        "xctl vout 0 clk rst_n trim4 trim3 trim2 trim1 trim0 g4 g3 g2 g1 g0 thrim_ctl_reset",
        "xdut vin 0 vout vref_in en g4 g3 g2 g1 g0 gate gate fbloop thrim_loop",
        "",
        f".include {hint}",
        ".end",
    ]
    deck = run_dir / "loop.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def ratio_sweep(bench, end, vref):
    """(VOUT, fb - VREF) along a DC sweep of the feedback fraction from LOOP_RATIO to end."""
    start = model.LOOP_RATIO
    steps, rows = bench.sweep(lambda n: f"dc vratio {start!r} {end!r} {(end - start) / n!r}",
                              RATIO_STEPS, f"loop, feedback {start:g} to {end:.4f}")
    if rows != steps + 1:
        raise ngspice.NgspiceError(f"the feedback sweep gave {rows} points, not {steps + 1}")
    names = [f"v(vout)[{index}]" for index in range(rows)]
    values = bench.session.values(names)
    pairs = []
    for index, name in enumerate(names):
        ratio = start + (end - start) * index / steps
        pairs.append((values[name], ratio * values[name] - vref))
    return pairs


def slope_of(pairs):
    """Least-squares slope of error against VOUT."""
    count = len(pairs)
    mean_v = sum(v for v, _ in pairs) / count
    mean_e = sum(e for _, e in pairs) / count
    spread = sum((v - mean_v) ** 2 for v, _ in pairs)
    if spread <= 0:
        raise RuntimeError("the feedback sweeps did not move VOUT")
    return sum((v - mean_v) * (e - mean_e) for v, e in pairs) / spread


def hold_point(bench, index, home, where):
    """Reload the loop at PATH point index, 27 C, with that point's solution as the hint."""
    bench.temp = model.TRIM_TEMP
    bench.load(home)
    if index:
        steps, rows = bench.sweep(lambda n: f"dc vpath 0 {index} {1 / n!r}", trim_bench.STEPS, where)
        if rows != index * steps + 1:
            raise ngspice.NgspiceError(f"{where}: the sweep gave {rows} points")
        bench.load(bench.solution(where))
        bench.session.command(f"alter vpath dc = {index}")


def loop_ac(bench, run_dir, load, where):
    path = run_dir / f"psrr_{1e3 * load:g}ma.txt"
    path.unlink(missing_ok=True)
    try:
        bench.session.command("destroy all")
        bench.session.command(f"ac {AC_RANGE}")
        bench.session.command("let gain = mag(v(vout))")
        bench.session.command(f"wrdata {path} gain")
    except ngspice.NgspiceError as error:
        raise ngspice.NgspiceError(f"{where}: {error}") from None
    return read_spectrum(path, where)


def loop_start(session, run_dir, header, netlist):
    """Power up the loop at the trim condition. Returns the bench, its reading and its solution."""
    hint = run_dir / "loop_hint.spice"
    hint.write_text(trim_bench.NO_HINT)
    deck = write_loop_deck(run_dir, header, netlist, hint)
    bench = trim_bench.Bench(session, deck, hint)
    bench.load()
    bench.power_up()
    first = bench.vout("loop at the trim condition")
    home = bench.solution("loop at the trim condition")
    return bench, first, home


def loop_slope(bench, home, vref):
    """The error's slope as the feedback fraction moves VOUT across the trim span (finite gain)."""
    pairs = []
    for end in RATIO_ENDS:
        bench.load(home)
        pairs += ratio_sweep(bench, end, vref)
    return slope_of(pairs)


def loop_errors(bench, first, home, vref):
    """Input error over VIN, load and temperature: the trim bench's walk at each temperature."""
    errors = {}
    bench.temp = model.TRIM_TEMP
    bench.load(home)
    expected = first
    for temp in (27, 105, -40):
        if temp != bench.temp:
            expected = bench.move_temperature(temp)
        for vin, load, volts in bench.walk(expected):
            errors[(float(temp), vin, load)] = model.LOOP_RATIO * volts - vref
    return errors


def loop_spectra(bench, run_dir, home):
    """Supply rejection at three loads, and noise at 1 mA."""
    psrr = {}
    for load, index in PSRR_POINTS.items():
        where = f"loop at 3.3 V, {1e3 * load:g} mA"
        hold_point(bench, index, home, where)
        psrr[load] = loop_ac(bench, run_dir, load, where)
    hold_point(bench, 0, home, "loop noise")
    # The walk's save list leaves the noise analysis nothing to store
    bench.session.command("save all")
    noise = noise_spectrum(bench.session, run_dir / "loop_noise.txt", "v(vout)", "vin", "loop noise")
    return psrr, noise


def build(session, run_dir, corner, vref, header, netlist):
    """Run every block that the model needs at this corner and fill its parameters.
    Also returns the ladder's tap fractions, which the yield's mismatch draws start from."""
    deck = write_ladder_deck(run_dir, header, netlist)
    ratios = ladder_ratios(session, deck)
    taps = ladder_taps(session)
    ladder = ladder_noise(session, run_dir)
    session.command("remcirc")

    bench, first, home = loop_start(session, run_dir, header, netlist)
    slope = loop_slope(bench, home, vref)
    errors = loop_errors(bench, first, home, vref)
    psrr, noise = loop_spectra(bench, run_dir, home)
    session.command("remcirc")

    params = model.Parameters(corner=corner, vref=vref, ratio=ratios, input_error=errors,
                              error_slope=slope, psrr=psrr, noise=noise, ladder_noise=ladder)
    describe(params)
    return params, taps, bench.retries


def describe(params):
    ideal = {code: 0.5 / (1 + trim.STEP * code) for code in model.CODES}
    for temp in model.TEMPS:
        worst = max(model.CODES, key=lambda code: abs(params.ratio[temp][code] / ideal[code] - 1))
        note(f"ladder at {temp:g} C: r(0) = {params.ratio[temp][0]:.6f}, furthest from design at "
             f"t {worst:+d} by {100 * (params.ratio[temp][worst] / ideal[worst] - 1):+.4f}%")
    note(f"offset {1e3 * params.offset:+.4f} mV, slope {params.error_slope:+.3e} (loop gain {params.loop_gain:.3g})")
    for (temp, vin, load), error in sorted(params.input_error.items()):
        note(f"input error at {vin:g} V, {1e3 * load:g} mA, {temp:g} C: {1e3 * error:+.4f} mV")


# Transistors

def transistor_trim(session, run_dir):
    """The production trim on the whole regulator, as the trim bench runs it."""
    hint = run_dir / "hint.spice"
    hint.write_text(trim_bench.NO_HINT)
    deck = trim_bench.write_deck(run_dir, hint)
    bench = trim_bench.Bench(session, deck, hint)
    bench.load()
    bench.power_up()
    untrimmed = bench.vout("trim reading at t 0")
    code = trim.choose_code((0, untrimmed))
    bench.load(bench.solution("at the trim condition, t = 0"))
    repeat = bench.vout("repeat reading at t 0")
    if abs(repeat - untrimmed) > trim_bench.REPEAT_LIMIT_V:
        raise RuntimeError(f"the reload moved the trim reading from {untrimmed:.6f} V to {repeat:.6f} V")

    bench.move_code(code)
    trimmed = bench.vout(f"check reading at t {code:+d}")
    readings = [(0, untrimmed), (code, trimmed)]
    refined = trim.refine(untrimmed, code, trimmed)
    if refined != code:
        bench.move_code(refined)
        readings.append((refined, bench.vout(f"check reading at t {refined:+d}")))
    return trim.check(readings), bench.retries


def session_start():
    init = Path(trim_bench.environment("SPICE_USERINIT_DIR")) / ".spiceinit"
    session = ngspice.Session(init=init)
    session.command("set numdgt=10")
    newton = trim_bench.newton_first(init.read_text())
    if newton:
        session.command(newton)
    return session


def run():
    started = time.monotonic()
    run_dir = Path(trim_bench.environment("SIGNOFF_DIR"))
    corner = trim_bench.environment("SIGNOFF_CORNER")
    vref = float(trim_bench.environment("SIGNOFF_VREF"))
    session = session_start()

    header = trim_bench.environment("SIGNOFF_HEADER")
    netlist = trim_bench.environment("SIGNOFF_NETLIST")
    params, _, block_retries = build(session, run_dir, corner, vref, header, netlist)
    mine = model.production_trim(params)
    note(f"blocks done in {time.monotonic() - started:.1f} s")

    result, trim_retries = transistor_trim(session, run_dir)
    predicted = model.vout(params, result.code)
    difference = abs(predicted - result.trimmed_v)

    print(f"vout_diff_mv = {1e3 * difference:.4f}")
    print(f"code = {result.code}")
    print(f"model_code = {mine.code}")
    print(f"untrimmed_v = {result.untrimmed_v:.6f}")
    print(f"model_untrimmed_v = {model.vout(params, 0):.6f}")
    print(f"trimmed_v = {result.trimmed_v:.6f}")
    print(f"model_trimmed_v = {predicted:.6f}")
    print(f"offset_mv = {1e3 * params.offset:.4f}")
    print(f"model_error_pct = {model.worst_error(params, mine.code)[0]:.4f}")
    print(f"model_psrr_dc_db = {min(model.psrr_db(params, 1.0, load) for load in params.psrr):.2f}")
    print(f"model_psrr_100k_db = {min(model.psrr_db(params, 1e5, load) for load in params.psrr):.2f}")
    print(f"model_noise_uvrms = {model.noise_uvrms(params):.2f}")
    note(f"{block_retries + trim_retries} retries, {time.monotonic() - started:.1f} s")


def main():
    try:
        run()
    except trim.TrimError as error:
        note(f"trim refused: {error}")
        return 1
    except (ngspice.NgspiceError, model.ModelError, RuntimeError, OSError, ValueError) as error:
        note(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
