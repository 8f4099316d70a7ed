#!/usr/bin/env python3
"""Trim yield of the model over 1000 drawn parts, with mismatch spreads from the tool's own sample runs."""

import argparse
import importlib.util
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(os.path.abspath(__file__)).parents[1]
sys.path.insert(0, str(ROOT))

from thrim import model, ngspice, trim  # noqa: E402

REPORT = ROOT / "doc" / "yield.md"
COMMAND = "make yield"
LIMIT_PCT = 1.5
VREF_SPREAD = 0.03

# Corner libraries that have a mismatch section of the same name
MISMATCH_LIBS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = _load("model_bench", ROOT / "benches" / "model.py")
trim_bench = bench.trim_bench


def note(text):
    print(f"yield: {text}", file=sys.stderr, flush=True)


def mismatch_header(text, seed):
    """The corner's header with every corner library switched to its mismatch section, and this seed."""
    lines, switched = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and Path(words[1]).name in MISMATCH_LIBS:
            section = words[2] if words[2].endswith("_mismatch") else words[2] + "_mismatch"
            library = Path(words[1]).read_text()
            if not re.search(rf"^\.lib\s+{re.escape(section)}\s*$", library, re.IGNORECASE | re.MULTILINE):
                raise RuntimeError(f"{words[1]} has no section {section}")
            line = f".lib {words[1]} {section}"
            switched += 1
        lines.append(line)
    if switched != len(MISMATCH_LIBS):
        raise RuntimeError(f"the header names {switched} of the {len(MISMATCH_LIBS)} corner libraries")
    text = "\n".join(lines) + "\n"
    text, count = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if count != 1:
        raise RuntimeError(f"the header sets the seed {count} times")
    return text


def sample(session, folder, header, netlist, vref):
    """Ladder taps and the loop's input error over the grid in one mismatch draw."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = bench.write_ladder_deck(folder, header, netlist)
    session.load(deck)
    taps = bench.ladder_taps(session)
    session.command("remcirc")

    loop, first, home = bench.loop_start(session, folder, header, netlist)
    errors = bench.loop_errors(loop, first, home, vref)
    session.command("remcirc")
    return taps, errors, loop.retries


def pieces(taps):
    """Bottom chain, the 31 tap segments and the top chain, as fractions of the whole ladder."""
    bounds = [0.0] + list(taps) + [1.0]
    return np.diff(np.array(bounds))


class Spread:
    """Mismatch of the drawn parts, estimated from the sample runs.

    The ladder's three kinds of resistor (bottom chain, tap segment, top chain) get independent
    normal deviations with each kind's RMS deviation over the samples. The input-error shift is
    a random combination of the samples' own shifts over the grid, which keeps how the offset
    moves with VIN, load and temperature within one part."""

    def __init__(self, nominal_taps, samples, nominal_errors):
        self.nominal = pieces(nominal_taps)
        deviations = np.array([pieces(taps) / self.nominal - 1 for taps, _ in samples])
        self.sigma = np.empty(len(self.nominal))
        self.sigma[0] = math.sqrt(np.mean(deviations[:, 0] ** 2))
        self.sigma[-1] = math.sqrt(np.mean(deviations[:, -1] ** 2))
        self.sigma[1:-1] = math.sqrt(np.mean(deviations[:, 1:-1] ** 2))
        self.shifts = np.array([[errors[key] - nominal_errors[key] for key in model.GRID]
                                for _, errors in samples])
        if not np.all(np.isfinite(self.shifts)) or not np.all(np.isfinite(self.sigma)):
            raise RuntimeError("the sample runs gave a value that is not finite")
        if np.ptp(self.shifts[:, model.GRID.index((model.TRIM_TEMP, model.TRIM_VIN, model.TRIM_LOAD))]) == 0:
            raise RuntimeError("every sample has the same offset, so the seeds drew no mismatch")
        self.nominal_fractions = np.cumsum(self.nominal)[:-1]

    @property
    def offset_sigma(self):
        index = model.GRID.index((model.TRIM_TEMP, model.TRIM_VIN, model.TRIM_LOAD))
        return math.sqrt(np.mean(self.shifts[:, index] ** 2))

    def part(self, rng, vref):
        vref = vref * (1 + rng.uniform(-VREF_SPREAD, VREF_SPREAD))
        weights = rng.standard_normal(len(self.shifts)) / math.sqrt(len(self.shifts))
        shift = weights @ self.shifts
        resistors = self.nominal * (1 + self.sigma * rng.standard_normal(len(self.nominal)))
        fractions = np.cumsum(resistors)[:-1] / resistors.sum()
        # Taps run from the bottom (t = +15) up; CODES run from t = -16
        scale = (fractions / self.nominal_fractions)[::-1]
        return model.Part(vref=float(vref), offset=dict(zip(model.GRID, map(float, shift))),
                          ratio_scale=tuple(map(float, scale)))


def judge(params, part):
    """(passed, code, worst error in percent or None, what happened) for one part."""
    try:
        result = model.production_trim(params, part)
    except trim.TrimError as error:
        return False, None, None, f"refused: {error}"
    error, where = model.worst_error(params, result.code, part)
    refined = result.code != trim.choose_code((0, result.untrimmed_v))
    what = f"worst at {where}" + (", refined" if refined else "")
    return error <= LIMIT_PCT, result.code, error, what


def report(args, corner, samples, spread, params, outcomes, seconds):
    """outcomes: (index, part, passed, code, worst error or None, what happened) for every part."""
    passed = [o for o in outcomes if o[2]]
    failures = [o for o in outcomes if not o[2]]
    errors = np.array([o[4] for o in outcomes if o[4] is not None])
    refined = sum(1 for o in outcomes if o[5].endswith("refined"))
    lines = [
        f"# Trim yield (generated by tools/trim_yield.py through `{COMMAND}`)",
        "",
        f"The Python model predicts a trim yield of {100 * len(passed) / len(outcomes):.1f}% "
        f"({len(passed)} of {len(outcomes)} parts) against the specification's 1.5% after trim, "
        f"at corner {corner}. Each part is trimmed by the production procedure on the model's own "
        "readings at 27 C, 3.3 V and 1 mA, and its error is the worst over VIN 1.8, 3.3 and 3.6 V, "
        "-40, 27 and 105 C and loads of 0.1, 1 and 10 mA, as the model gives it.",
        "",
        "## How the parts are drawn",
        "",
        f"The nominal model comes from the model bench's block runs at {corner} (ladder fraction "
        "at every tap, and the amplifier's input error in a loop around the core over VIN, load and "
        f"temperature). The tool then runs {len(samples)} mismatch samples of the same blocks "
        f"(seeds 1 to {len(samples)}, the kit's mismatch sections of the {corner} corner libraries). "
        "Each drawn part gets:",
        "",
        f"- VREF uniform within {params.vref:g} V ±{100 * VREF_SPREAD:g}%",
        "- an input-error shift over the whole grid, a random normal combination of the samples' own "
        "shifts from nominal, so that each part's offset moves with VIN, load and temperature as a "
        "sampled part's does",
        "- independent normal deviations of the ladder's bottom chain, 31 tap segments and top chain, "
        "with each kind's RMS deviation over the samples",
        "",
        "| Spread from the samples | Value |",
        "|---|---|",
        f"| Offset at the trim condition, RMS over the samples | {1e3 * spread.offset_sigma:.3f} mV |",
        f"| Tap segment, relative RMS | {100 * spread.sigma[1]:.3f}% |",
        f"| Bottom chain, relative RMS | {100 * spread.sigma[0]:.4f}% |",
        f"| Top chain, relative RMS | {100 * spread.sigma[-1]:.4f}% |",
        "",
        "## Results",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Parts | {len(outcomes)} |",
        f"| Passed | {len(passed)} |",
        f"| Refused by the procedure | {sum(1 for o in failures if o[4] is None)} |",
        f"| Trimmed but above 1.5% | {sum(1 for o in failures if o[4] is not None)} |",
        f"| Refined by a third reading | {refined} |",
    ]
    if len(errors):
        lines += [
            f"| Worst error after trim, median | {np.median(errors):.3f}% |",
            f"| Worst error after trim, 99th percentile | {np.percentile(errors, 99):.3f}% |",
            f"| Worst error after trim, largest | {errors.max():.3f}% |",
        ]
    lines += [
        "",
        "Nominal model at this corner (no mismatch): offset "
        f"{1e3 * params.offset:+.3f} mV, untrimmed VOUT {model.vout(params, 0):.5f} V, "
        f"worst error after trim {model.worst_error(params, model.production_trim(params).code)[0]:.3f}%.",
        "",
        "## Failures",
        "",
    ]
    if failures:
        lines += ["| Part | VREF | Code | Worst error | What happened |", "|---|---|---|---|---|"]
        for index, part, _, code, error, what in failures:
            lines.append(f"| {index} | {part.vref:.4f} V | {'' if code is None else f'{code:+d}'} | "
                         f"{'' if error is None else f'{error:.3f}%'} | {what} |")
    else:
        lines.append("No part failed.")
    lines += [
        "",
        "## Run",
        "",
        f"Made by `{COMMAND}`, which runs `{args.command}` (random seed {args.seed}, "
        f"{len(outcomes)} parts, {len(samples)} mismatch samples, corner {corner}) in "
        f"{seconds / 60:.1f} minutes. The core is simulated from its extracted layout and the other "
        "cells from their schematics, as in sign-off. Every figure on this page is from the model.",
        "",
    ]
    REPORT.write_text("\n".join(lines))


def run(args):
    started = time.monotonic()
    run_dir = Path(trim_bench.environment("SIGNOFF_DIR"))
    corner = trim_bench.environment("SIGNOFF_CORNER")
    vref = float(trim_bench.environment("SIGNOFF_VREF"))
    header = Path(trim_bench.environment("SIGNOFF_HEADER"))
    netlist = trim_bench.environment("SIGNOFF_NETLIST")
    session = bench.session_start()

    params, taps, _ = bench.build(session, run_dir, corner, vref, header, netlist)
    note(f"nominal model done in {time.monotonic() - started:.0f} s")

    samples = []
    for seed in range(1, args.samples + 1):
        folder = run_dir / f"sample_{seed}"
        folder.mkdir(exist_ok=True)
        own = folder / "header.spice"
        own.write_text(mismatch_header(header.read_text(), seed))
        taps_j, errors_j, _ = sample(session, folder, own, netlist, vref)
        samples.append((taps_j, errors_j))
        offset = errors_j[(model.TRIM_TEMP, model.TRIM_VIN, model.TRIM_LOAD)]
        note(f"sample {seed}: offset {1e3 * offset:+.3f} mV, t 0 fraction {taps_j[15]:.6f}, "
             f"{time.monotonic() - started:.0f} s")
    spread = Spread(taps, samples, params.input_error)

    rng = np.random.default_rng(args.seed)
    outcomes = []
    for index in range(1, args.parts + 1):
        part = spread.part(rng, vref)
        outcomes.append((index, part) + judge(params, part))
    report(args, corner, samples, spread, params, outcomes, time.monotonic() - started)

    passed = sum(1 for outcome in outcomes if outcome[2])
    print(f"trim_yield_pct = {100 * passed / len(outcomes):.2f}")
    print(f"failures = {len(outcomes) - passed}")
    print(f"offset_sigma_mv = {1e3 * spread.offset_sigma:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parts", type=int, default=1000)
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--command", default="signoff sim design/model/yield.toml yield --corner tt -j 1")
    args = parser.parse_args()
    try:
        run(args)
    except (trim.TrimError, ngspice.NgspiceError, model.ModelError, RuntimeError, OSError, ValueError) as error:
        note(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
