"""Datasheet plots from the data that the macro, loop and offset benches leave in their run folders."""

import glob
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
SIZE_LIMIT = 100_000


def fail(message):
    sys.stderr.write(f"datasheet_plots: {message}\n")
    sys.exit(1)


def columns(path, count):
    """Columns of a wrdata file, which has a scale column before every vector."""
    if not os.path.isfile(path):
        fail(f"missing {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                fail(f"{path}:{number}: {len(fields)} fields, {2 * count} expected")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                fail(f"{path}:{number}: not a number")
            if not all(math.isfinite(value) for value in values):
                fail(f"{path}:{number}: not finite")
            rows.append(values)
    if len(rows) < 10:
        fail(f"{path}: {len(rows)} rows")
    scale = [row[0] for row in rows]
    return [scale] + [[row[2 * index + 1] for row in rows] for index in range(count)]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > SIZE_LIMIT:
        fail(f"{path} is {size} bytes")


def wake(spec, out):
    time, line, pd, ready, rel_amp = columns(os.path.join(spec, "macro", "typical", "wake.txt"), 4)
    start = 28e-6
    microseconds = [(t - start) * 1e6 for t in time]
    final = line[-1]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(microseconds, [(v - final) * 1e3 for v in line], color="tab:blue", linewidth=1)
    upper.axhspan(-1, 1, color="tab:green", alpha=0.15, label="final +- 1 mV")
    upper.set_ylabel("LINE - final (mV)")
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(alpha=0.3)
    lower.plot(microseconds, pd, label="PD", linewidth=1)
    lower.plot(microseconds, rel_amp, label="rel_amp", linewidth=1)
    lower.plot(microseconds, ready, label="READY", linewidth=1)
    lower.set_ylabel("V")
    lower.set_xlabel("time from PD fall (us)")
    lower.legend(loc="center right", fontsize=8)
    lower.grid(alpha=0.3)
    upper.set_title("Warm wake after 20 us of power-down, typical", fontsize=10)
    save(figure, os.path.join(out, "datasheet_wake.png"))


def kick(spec, out):
    time, line, kick_drive = columns(os.path.join(spec, "macro", "typical", "kick.txt"), 2)
    start = 31e-6
    nanoseconds = [(t - start) * 1e9 for t in time]
    final = line[0]
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    axis.plot(nanoseconds, [(v - final) * 1e3 for v in line], linewidth=1)
    axis.axhspan(-1, 1, color="tab:green", alpha=0.15, label="+- 1 mV")
    axis.axvline(0, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("time from the kick (ns)")
    axis.set_ylabel("LINE - before (mV)")
    axis.set_title("First 2 pF kick, typical", fontsize=10)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, os.path.join(out, "datasheet_kick.png"))


def loop(spec, out):
    if not os.path.isfile(os.path.join(spec, "loop", "typical", "loop_gain.txt")):
        fail("missing the loop gain at typical")
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    for corner in CORNERS:
        path = os.path.join(spec, "loop", corner, "loop_gain.txt")
        if not os.path.isfile(path):
            continue
        frequency, decibels, degrees = columns(path, 2)
        gain.semilogx(frequency, decibels, label=corner, linewidth=1)
        phase.semilogx(frequency, degrees, label=corner, linewidth=1)
    gain.axhline(0, color="grey", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.set_ylim(-60, 110)
    gain.legend(fontsize=8)
    gain.grid(alpha=0.3, which="both")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3, which="both")
    gain.set_title("Loop gain, unity-gain follower into 102 pF", fontsize=10)
    save(figure, os.path.join(out, "datasheet_loop.png"))


def offset(spec, out):
    paths = sorted(glob.glob(os.path.join(spec, "offset", "typical_sample_*", "offset.txt")))
    folders = glob.glob(os.path.join(spec, "offset", "typical_sample_*"))
    if len(paths) < 2 or len(paths) != len(folders):
        fail(f"offset samples: {len(paths)} files in {len(folders)} sample folders")
    values = []
    for path in paths:
        with open(path) as handle:
            fields = handle.read().split()
        if len(fields) != 2:
            fail(f"{path}: {len(fields)} fields, 2 expected")
        values.append(float(fields[1]))
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    axis.hist(values, bins=12, color="tab:blue", edgecolor="white")
    axis.set_xlabel("LINE - TAP (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Offset on the schematic, {len(values)} mismatch samples at typical, "
                   f"sigma {sigma:.2f} mV", fontsize=10)
    axis.grid(alpha=0.3)
    save(figure, os.path.join(out, "datasheet_offset.png"))


def main():
    if len(sys.argv) != 4:
        fail("usage: datasheet_plots.py SPEC_FOLDER OUT_FOLDER OFFSET_SPEC_FOLDER")
    spec, out, offset_spec = sys.argv[1:]
    for folder in (spec, offset_spec):
        if not os.path.isdir(folder):
            fail(f"no folder {folder}")
    wake(spec, out)
    kick(spec, out)
    loop(spec, out)
    offset(offset_spec, out)


if __name__ == "__main__":
    main()
