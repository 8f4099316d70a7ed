"""Post script of the loop bench: margins from the two injections that loop.sp wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from thrim import loopgain  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    frequency, columns = loopgain.read_columns(folder / "loop.txt", 8)
    v_driver = columns[:, 0] + 1j * columns[:, 1]
    v_load = columns[:, 2] + 1j * columns[:, 3]
    v_fb = columns[:, 4] + 1j * columns[:, 5]
    i_probe = columns[:, 6] + 1j * columns[:, 7]
    gain = loopgain.tian(v_driver, v_load, i_probe)
    margin, crossover, dc_gain = loopgain.margins(frequency, gain)
    print(f"pm_deg = {margin:.2f}")
    print(f"ugf_hz = {crossover:.4g}")
    print(f"loop_dc_db = {dc_gain:.2f}")
    print(f"ea_gain_db = {loopgain.amplifier_gain_db(v_driver, v_fb):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
