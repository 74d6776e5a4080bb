# ----------------------------------------------------------------------
# waves.py    picture of one cv testbench cycle from a signoff run
# ----------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

# traces: vector, label, colour
ANALOG = [("v(xp.out)", "out", "#1f5fa8"), ("v(vhap)", "vha", "#c0392b"), ("v(vhsp)", "vhs", "#27813a")]
LINES  = [("v(clear)", "clear"), ("v(autozero)", "autozero"), ("v(sense)", "sense"), ("v(drive)", "drive"),
          ("v(ena)", "ena"), ("v(enb)", "enb")]
CYCLE  = 5          # the last of the six cycles, counted from 0
WIDTH, HEIGHT, LEFT, TOP = 900, 620, 70, 30
PLOT = (WIDTH - LEFT - 30, 300)
LANE = 34


class WaveError(Exception):
    pass


def simulate(run, work):
    """Runs signoff's deck of one cv run again with the traces written out; returns the columns."""
    deck = (run / "run.sp").read_text()
    if ".endc" not in deck:
        raise WaveError(f"{run / 'run.sp'} has no control block")
    vectors = " ".join(vector for vector, *_ in ANALOG + LINES)
    deck = deck.replace(".endc", f"wrdata waves.txt {vectors}\n.endc", 1)
    (work / "run.sp").write_text(deck)
    shutil.copy(run / "cells.spice", work / "cells.spice")
    if (run / ".spiceinit").is_file():
        shutil.copy(run / ".spiceinit", work / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    data = work / "waves.txt"
    if result.returncode != 0 or not data.is_file():
        raise WaveError(f"ngspice ended with {result.returncode}: {(result.stdout + result.stderr)[-300:]}")
    rows = [[float(value) for value in line.split()] for line in data.read_text().splitlines() if line.strip()]
    count = len(ANALOG) + len(LINES)
    if not rows or any(len(row) != 2 * count for row in rows):
        raise WaveError(f"{data} does not hold {count} traces")
    return [row[0] for row in rows], [[row[2 * index + 1] for row in rows] for index in range(count)]


def period(run):
    found = re.search(r"^\.param fsample=(\S+)", (run / "run.sp").read_text(), re.MULTILINE)
    if not found:
        raise WaveError(f"{run / 'run.sp'} sets no fsample")
    scale = {"meg": 1e6, "k": 1e3}
    text = found.group(1).lower()
    for suffix, factor in scale.items():
        if text.endswith(suffix):
            return 1 / (float(text[:-len(suffix)]) * factor)
    return 1 / float(text)


FONT = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf"


def drawing(times, traces, tcyc, title):
    """ImageMagick draw primitives of the last cycle."""
    start, stop = CYCLE * tcyc, (CYCLE + 1) * tcyc
    kept = []
    for index, time in enumerate(times):
        # half a pixel apart at most, which keeps every edge and a short file
        if start <= time <= stop and (not kept or (time - times[kept[-1]]) / tcyc * PLOT[0] >= 0.5):
            kept.append(index)
    low, high = 0.6, 1.4

    def x(time):
        return LEFT + (time - start) / tcyc * PLOT[0]

    def y(volts):
        return TOP + (high - volts) / (high - low) * PLOT[1]

    def text(left, bottom, words, anchor="start", colour="black"):
        return (f"fill '{colour}' stroke none text-anchor {anchor} "
                f"text {left:.1f},{bottom:.1f} '{words}'")

    bottom = TOP + PLOT[1] + len(LINES) * LANE + 10
    parts = [f"font '{FONT}' font-size 12", text(LEFT, 18, title)]

    # grid
    for volts in (0.6, 0.8, 1.0, 1.2, 1.4):
        parts.append(f"fill none stroke '#dddddd' line {LEFT},{y(volts):.1f} {LEFT + PLOT[0]},{y(volts):.1f}")
        parts.append(text(LEFT - 8, y(volts) + 4, f"{volts:.1f} V", "end"))
    for tick in range(0, 11):
        time = start + tick * tcyc / 10
        parts.append(f"fill none stroke '#eeeeee' line {x(time):.1f},{TOP} {x(time):.1f},{bottom}")
        parts.append(text(x(time), HEIGHT - 8, f"{tick * 100} ns", "middle"))

    # analog traces
    for index, (_, label, colour) in enumerate(ANALOG):
        points = " ".join(f"{x(times[k]):.1f},{y(min(max(traces[index][k], low), high)):.1f}" for k in kept)
        parts.append(f"fill none stroke '{colour}' stroke-width 1.5 polyline {points}")
        parts.append(text(LEFT + PLOT[0] - 60, y(0.8) + 16 + 16 * index, label, colour=colour))

    # phase and electrode lines, one lane each
    base = TOP + PLOT[1] + 20
    for number, (_, label) in enumerate(LINES):
        trace = traces[len(ANALOG) + number]
        top = max(trace[k] for k in kept) or 1.0
        lane = base + number * LANE
        points = " ".join(f"{x(times[k]):.1f},{lane + LANE - 10 - trace[k] / top * (LANE - 14):.1f}" for k in kept)
        parts.append(f"fill none stroke black stroke-width 1 polyline {points}")
        parts.append(text(LEFT - 8, lane + LANE / 2, label, "end"))
    return "\n".join(parts) + "\n"


def render(primitives, png):
    """The primitives drawn by ImageMagick, whose own SVG reader draws no polyline."""
    if shutil.which("convert") is None:
        raise WaveError("ImageMagick's convert is not on PATH")
    # one -draw a primitive, because the security policy refuses a file of primitives
    command = ["convert", "-size", f"{WIDTH}x{HEIGHT}", "xc:white"]
    lines = primitives.splitlines()
    for line in lines[1:]:
        command += ["-draw", f"{lines[0]} {line}"]
    result = subprocess.run(command + [str(png)], capture_output=True, text=True)
    if result.returncode != 0 or not Path(png).is_file():
        raise WaveError(f"convert ended with {result.returncode}: {result.stderr.strip()[-300:]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the last cycle of a cv testbench run as PNG.")
    parser.add_argument("run", help="folder of one signoff run of the cv testbench (run.sp and cells.spice)")
    parser.add_argument("png")
    parser.add_argument("--title", default="csa, cv testbench, xp (CS1 - CS2 = +0.2 pF), last cycle")
    arguments = parser.parse_args(argv)
    run = Path(arguments.run)
    try:
        with tempfile.TemporaryDirectory() as folder:
            times, traces = simulate(run, Path(folder))
            render(drawing(times, traces, period(run), arguments.title), arguments.png)
    except (OSError, WaveError) as error:
        print(f"waves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
