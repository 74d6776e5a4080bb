# ----------------------------------------------------------------------
# bench.py    build time of the input pair, cold and warm cache
# ----------------------------------------------------------------------

import os
import tempfile
import time
from pathlib import Path

import zamtile


def build_seconds(folder):
    kit = zamtile.kit("sky130")
    start = time.perf_counter()
    zamtile.pair(kit, w=15, l=0.5, fingers=32, device="pmos", pattern="ABBA", dummies=1,
                 name="pair_input").write(Path(folder) / "pair_input.gds")
    return time.perf_counter() - start


def main():
    with tempfile.TemporaryDirectory(prefix="zamtile-bench-") as folder:
        os.environ["ZAMTILE_CACHE"] = str(Path(folder) / "cache")
        cold = build_seconds(Path(folder) / "cold")
        warm = build_seconds(Path(folder) / "warm")
    print(f"input pair, cold cache = {cold:.2f} s")
    print(f"input pair, warm cache = {warm:.2f} s")


if __name__ == "__main__":
    main()
