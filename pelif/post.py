"""Post scripts of the deck benches: they read what the deck wrote in SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

from . import measure

RAMP_END = 10e-6


def post_thd(folder):
    table = measure.read_table(folder / "thd.txt", required=("time", "lp"))
    print(f"thd_db = {measure.thd_db(table['time'], table['lp'], 200e3):.4g}")


def post_power_up(folder):
    # Band per signal: voltages within 5 mV, output currents within 0.2 uA
    table = measure.read_table(folder / "power_up.txt", required=("time", "vag", "nin", "n1", "lp", "bp", "hp"))
    t = table["time"]
    bands = {"vag": 5e-3, "nin": 5e-3, "n1": 5e-3, "lp": 0.2e-6, "bp": 0.2e-6, "hp": 0.2e-6}
    times = {name: measure.settle_time(t, table[name], RAMP_END, band) for name, band in bands.items()}
    for name, value in times.items():
        print(f"settle_{name}_us = {value * 1e6:.4g}")
    print(f"settle_us = {max(times.values()) * 1e6:.4g}")


POSTS = {"thd": post_thd, "power_up": post_power_up}


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        print(f"usage: python3 -m pelif.post {{{'|'.join(POSTS)}}}", file=sys.stderr)
        return 2
    try:
        POSTS[argv[1]](Path(os.environ["SIGNOFF_DIR"]))
    except (KeyError, OSError, measure.MeasurementError) as error:
        print(f"post {argv[1]} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
