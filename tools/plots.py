#!/usr/bin/env python3
"""Datasheet curves, from signoff sim runs of the benches at tt with the extracted core."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thrim import loopgain  # noqa: E402

CONFIG = "signoff/thrim.toml"
OUT = ROOT / "doc" / "plots"
CORNER = "tt"

# VOUT against VIN: VIN held at 3.6 V, then falling to 1.2 V
DC_LOADS = (1e-4, 1e-3, 1e-2)
DC_HOLD = 10e-6
DC_RAMP = 240e-6
DC_LOW = 1.2


class PlotError(Exception):
    pass


def simulate(bench, at=None):
    """Run one bench at tt through signoff sim; its run folders, one per --at value."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER]
    if at:
        command += ["--at", at]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise PlotError(f"{' '.join(command)} failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    base = ROOT / "build" / "signoff" / f"thrim.sim.{bench}" / "spec" / bench
    folders = sorted(path for path in base.glob(f"{CORNER}*") if (path / "run.sp").is_file())
    if not folders:
        raise PlotError(f"{bench}: no run folder under {base}")
    return command, folders


def rerun(bench, folder, control, replace=()):
    """The bench's own deck with its .control block replaced, and each (old, new) line of replace
    swapped, run again in its folder."""
    deck = (folder / "run.sp").read_text()
    for old, new in replace:
        if deck.count(old) != 1:
            raise PlotError(f"{folder}/run.sp has no single line '{old}'")
        deck = deck.replace(old, new)
    start, end = deck.find(".control"), deck.find(".endc")
    if start < 0 or end < 0:
        raise PlotError(f"{folder}/run.sp has no .control block")
    deck = deck[:start] + ".control\n" + control.strip() + "\n" + deck[end:]
    (folder / "plot.sp").write_text(deck)
    init = ROOT / "build" / "signoff" / f"thrim.sim.{bench}" / "spice"
    if not (init / ".spiceinit").is_file():
        raise PlotError(f"{init}/.spiceinit is missing")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    run = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=3600)
    log = run.stdout + run.stderr
    (folder / "plot.log").write_text(log)
    if run.returncode != 0 or re.search(r"too small|aborted|singular|error", log, re.IGNORECASE):
        raise PlotError(f"{folder}/plot.sp failed, see plot.log")


def columns(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 * count:
        raise PlotError(f"{path}: expected {count} wrdata columns")
    return data[:, 0], data[:, 1::2][:, :count]


def figure(plt, rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=(5.6, 2.4 * rows + 0.6), sharex=True, squeeze=False)
    return fig, axes[:, 0]


def save(fig, name, command):
    """Grid, the command that made the runs as a caption, and the PNG."""
    for axis in fig.axes:
        axis.grid(True, which="both", linewidth=0.3)
    fig.text(0.01, 0.005, " ".join(command) + " (extracted core)", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(OUT / name, dpi=90)


def psrr(plt):
    fig, (axis,) = figure(plt)
    for load in ("1e-4", "1e-2"):
        command, (folder,) = simulate("psrr", f"iload={load}")
        rerun("psrr", folder, "save v(vout)\nac dec 20 1 10meg\nwrdata psrr.txt vdb(vout)")
        frequency, values = columns(folder / "psrr.txt", 1)
        axis.semilogx(frequency, -values[:, 0], label=f"{float(load) * 1e3:g} mA")
    axis.set_ylabel("PSRR (dB)")
    axis.set_xlabel("Frequency (Hz)")
    axis.legend()
    save(fig, "psrr.png", command[:-2])


def loop(plt):
    fig, (magnitude, phase) = figure(plt, 2)
    for load in ("1e-4", "1e-3", "1e-2"):
        command, (folder,) = simulate("loop", f"iload={load}")
        frequency, data = loopgain.read_columns(folder / "loop.txt", 8)
        gain = loopgain.tian(data[:, 0] + 1j * data[:, 1], data[:, 2] + 1j * data[:, 3],
                             data[:, 6] + 1j * data[:, 7])
        label = f"{float(load) * 1e3:g} mA"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=label)
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    magnitude.legend()
    save(fig, "loop.png", command[:-2])


def load_step(plt):
    command, (folder,) = simulate("load_step")
    rerun("load_step", folder, "save v(vout) v(step)\ntran 5n 70u\nwrdata step.txt v(vout) v(step)")
    time, values = columns(folder / "step.txt", 2)
    fig, (vout, load) = figure(plt, 2)
    vout.plot(time * 1e6, values[:, 0])
    load.plot(time * 1e6, values[:, 1] * 1e3)
    vout.set_ylabel("VOUT (V)")
    load.set_ylabel("Load (mA)")
    load.set_xlabel("Time (us)")
    save(fig, "load_step.png", command)


def startup(plt):
    command, (folder,) = simulate("startup")
    rerun("startup", folder, "save v(vin) v(vout)\ntran 10n 100u\nwrdata startup.txt v(vin) v(vout)")
    time, values = columns(folder / "startup.txt", 2)
    fig, (axis,) = figure(plt)
    axis.plot(time * 1e6, values[:, 0], label="VIN")
    axis.plot(time * 1e6, values[:, 1], label="VOUT")
    axis.set_ylabel("Voltage (V)")
    axis.set_xlabel("Time (us)")
    axis.legend()
    save(fig, "startup.png", command)


def dc(plt):
    """VOUT against VIN at three loads, from falling VIN ramps slow enough to be quasi-static.
    DC sweeps from the line bench's operating point fell back to a transient operating point
    at points near dropout and had written no point after 27 minutes."""
    command, (folder,) = simulate("line")
    ramp = f"vin vin 0 pwl(0 3.6 {DC_HOLD} 3.6 {DC_HOLD + DC_RAMP} {DC_LOW})"
    control = ["save v(vin) v(vout)", "optran 0 0 0 10n 60u 20u"]
    for load in DC_LOADS:
        control += [f"alter rload = {1.2 / load!r}", f"tran 20n {DC_HOLD + DC_RAMP!r}",
                    f"wrdata dc_{load:g}.txt v(vin) v(vout)"]
    rerun("line", folder, "\n".join(control), [("vin vin 0 pwl(0 3.3 1u 3.3 2u 1.8)", ramp)])
    fig, (whole, detail) = figure(plt, 2)
    for load in DC_LOADS:
        time, values = columns(folder / f"dc_{load:g}.txt", 2)
        falling = time >= DC_HOLD
        vin, vout = values[falling, 0], values[falling, 1]
        whole.plot(vin, vout, label=f"{load * 1e3:g} mA")
        inside = vin >= 1.8
        detail.plot(vin[inside], 1e3 * (vout[inside] - 1.2), label=f"{load * 1e3:g} mA")
    whole.set_ylabel("VOUT (V)")
    detail.set_ylabel("VOUT - 1.2 V (mV)")
    detail.set_xlabel("VIN (V), falling 1 V in 100 us")
    whole.legend()
    save(fig, "dc.png", command)


def noise(plt):
    command, (folder,) = simulate("noise")
    rerun("noise", folder, "noise v(vout) vin dec 20 10 100k\nsetplot noise1\nwrdata noise.txt onoise_spectrum")
    frequency, values = columns(folder / "noise.txt", 1)
    fig, (axis,) = figure(plt)
    axis.loglog(frequency, values[:, 0] * 1e9)
    axis.set_ylabel("Output noise (nV/rtHz)")
    axis.set_xlabel("Frequency (Hz)")
    save(fig, "noise.png", command)


PLOTS = {"psrr": psrr, "loop": loop, "load_step": load_step, "startup": startup, "dc": dc, "noise": noise}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", help="plots, with commas between them")
    options = parser.parse_args(argv)
    names = options.only.split(",") if options.only else list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {unknown[0]}")
    if not shutil.which("signoff") or not shutil.which("ngspice"):
        print("plots: signoff and ngspice must be on PATH", file=sys.stderr)
        return 2

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    OUT.mkdir(parents=True, exist_ok=True)
    for name in names:
        try:
            PLOTS[name](plt)
        except (PlotError, OSError, ValueError, subprocess.TimeoutExpired) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            return 1
        plt.close("all")
        print(f"plots: doc/plots/{name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
