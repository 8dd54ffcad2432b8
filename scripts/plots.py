#!/usr/bin/env python3
"""Datasheet plots from signoff run folders."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from avertbitloss.model_params import read_figures  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]
TRIM_CODES = 16
RAIL_CODES = 64
LOOP_MODES = ["sleep", "cal"]
LOOP_CODES = [0, 31, 63]
SEQUENCE_COLUMNS = ["v(varray)", "v(xip.vrail)", "v(ready)", "v(array_ok)", "v(error)"] + \
    [f"v(code{k})" for k in range(6)]
SIZE = (6.0, 3.6)
DPI = 110


class PlotError(Exception):
    pass


# readers

def printed(path):
    """{name: text} of the 'name = value' lines of a run log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error}")
    return read_figures(text)


def figure(figures, name, path):
    if name not in figures:
        raise PlotError(f"{path}: no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise PlotError(f"{path}: {name} = {figures[name]}")
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} = {figures[name]}")
    return value


def read_columns(path, names=None):
    """A wrdata table with its vector names on the first line, as {name: [values]}."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise PlotError(f"{path}: {error}")
    if len(lines) < 3:
        raise PlotError(f"{path}: fewer than two data lines")
    header = lines[0]
    if names is not None and header[1:] != names:
        raise PlotError(f"{path}: columns {' '.join(header[1:])}, expected {' '.join(names)}")
    columns = {name: [] for name in header}
    for index, line in enumerate(lines[1:], start=2):
        if len(line) != len(header):
            raise PlotError(f"{path}:{index}: {len(line)} fields where {len(header)} belong")
        try:
            numbers = [float(word) for word in line]
        except ValueError:
            raise PlotError(f"{path}:{index}: not a number")
        if not all(math.isfinite(number) for number in numbers):
            raise PlotError(f"{path}:{index}: not a finite number")
        for name, number in zip(header, numbers):
            columns[name].append(number)
    scale = columns[header[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise PlotError(f"{path}: the {header[0]} column does not rise")
    return columns


def canary_curve(run, corner):
    """Failure voltage (mV) of each trim code from one canary run."""
    log = Path(run) / "spec" / "canary" / corner / "run.log"
    figures = printed(log)
    return [figure(figures, f"vfail_mv_code{code}", log) for code in range(TRIM_CODES)]


def loop_curves(run, corner="tt"):
    folder = Path(run) / "spec" / "ldo_loop" / corner
    curves = {}
    for mode in LOOP_MODES:
        for code in LOOP_CODES:
            columns = read_columns(folder / f"loop_{mode}_{code}.dat", ["gain_db", "gain_ph"])
            frequency = next(iter(columns.values()))
            curves[mode, code] = (frequency, columns["gain_db"], columns["gain_ph"])
    figures = printed(folder / "run.log")
    margins = {mode: figure(figures, f"pm_{mode}_deg", folder / "run.log") for mode in LOOP_MODES}
    return curves, margins


def sequence_waves(run, corner="tt"):
    columns = read_columns(Path(run) / "spec" / "retention" / corner / "sequence.dat", SEQUENCE_COLUMNS)
    time = next(iter(columns.values()))
    supply = max(columns["v(ready)"] + columns["v(array_ok)"] + columns["v(error)"])
    if supply < 1.0:
        raise PlotError("ready, array_ok and error never rise above 1 V")
    code = [sum(1 << k for k in range(6) if columns[f"v(code{k})"][index] > supply / 2)
            for index in range(len(time))]
    return time, columns, code, supply


def transfer(run, corner="tt"):
    """Rail DAC tap voltages of every code and the LDO's gain and offset from the model bench's parameters."""
    path = Path(run) / "spec" / "model" / corner / "params.txt"
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines()
                 if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise PlotError(f"{path}: {error}")
    params = {}
    for line in lines:
        try:
            params[line[0]] = [float(word) for word in line[1:]]
        except ValueError:
            raise PlotError(f"{path}: {line[0]} holds a word that is not a number")
    for name, count in (("vset", RAIL_CODES), ("ldo_gain", 1), ("ldo_offset", 1)):
        if len(params.get(name, [])) != count:
            raise PlotError(f"{path}: {name} needs {count} values")
    if not all(math.isfinite(value) for name in ("vset", "ldo_gain", "ldo_offset") for value in params[name]):
        raise PlotError(f"{path}: a value is not finite")
    return params["vset"], params["ldo_gain"][0], params["ldo_offset"][0]


# plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is missing: python3 -m pip install '.[plot]'")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_canary(runs, out):
    plt = pyplot()
    fig, axis = plt.subplots(figsize=SIZE)
    for corner, run in runs:
        axis.plot(range(TRIM_CODES), canary_curve(run, corner), marker="o", markersize=3, label=corner)
    axis.set_xlabel("trim code")
    axis.set_ylabel("canary failure voltage (mV)")
    axis.set_xticks(range(0, TRIM_CODES, 3))
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(fig, out, ", ".join(run for _, run in runs))


def plot_loop(run, out):
    plt = pyplot()
    curves, margins = loop_curves(run)
    fig, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], SIZE[1] * 1.4))
    colours = {"sleep": "tab:blue", "cal": "tab:orange"}
    styles = {0: "-", 31: "--", 63: ":"}
    for (mode, code), (frequency, gain_db, gain_ph) in curves.items():
        style = {"color": colours[mode], "linestyle": styles[code], "label": f"{mode}, code {code}"}
        gain.semilogx(frequency, gain_db, **style)
        phase.semilogx(frequency, gain_ph, **style)
    gain.axhline(0, color="grey", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.grid(True, which="both", alpha=0.3)
    gain.legend(fontsize=7, ncol=2)
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", alpha=0.3)
    phase.set_title(f"least phase margin {margins['sleep']:.1f} deg in sleep, {margins['cal']:.1f} deg with CAL",
                    fontsize=8)
    save(fig, out, str(run))


def plot_sequence(run, out):
    plt = pyplot()
    time, columns, code, supply = sequence_waves(run)
    micro = [1e6 * t for t in time]
    fig, (rails, codes, logic) = plt.subplots(3, 1, sharex=True, figsize=(SIZE[0], SIZE[1] * 1.6),
                                             gridspec_kw={"height_ratios": [3, 1.2, 1.6]})
    rails.plot(micro, columns["v(varray)"], label="VARRAY")
    rails.plot(micro, columns["v(xip.vrail)"], label="VRAIL")
    rails.set_ylabel("V")
    rails.grid(True, alpha=0.3)
    rails.legend(fontsize=8)
    codes.step(micro, code, where="post")
    codes.set_ylabel("code pins")
    codes.grid(True, alpha=0.3)
    for offset, name in enumerate(["ready", "array_ok", "error"]):
        logic.plot(micro, [1.5 * offset + value / supply for value in columns[f"v({name})"]], label=name)
    logic.set_yticks([0.5, 2.0, 3.5], ["ready", "array_ok", "error"])
    logic.set_title("each output from 0 V to VDD", fontsize=8)
    logic.set_xlabel("time (us)")
    logic.grid(True, alpha=0.3)
    save(fig, out, str(run))


def plot_transfer(run, out):
    plt = pyplot()
    vset, gain, offset = transfer(run)
    rail = [gain * value + offset for value in vset]
    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot(range(RAIL_CODES), [1e3 * value for value in vset], ".", label="VSET (rail DAC tap)")
    axis.plot(range(RAIL_CODES), [1e3 * value for value in rail], ".", label=f"VRAIL = {gain:.3f} VSET {offset * 1e3:+.1f} mV")
    axis.set_xlabel("rail code")
    axis.set_ylabel("mV")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(fig, out, str(run))


def save(fig, out, source):
    fig.tight_layout()
    fig.savefig(out, dpi=DPI, metadata={"Software": "made by scripts/plots.py", "Source": source})
    print(f"wrote {out}")


def corner_runs(pattern):
    """Canary run folders, one a corner where the pattern holds {corner}, else one for all."""
    return [(corner, pattern.replace("{corner}", corner)) for corner in CORNERS]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--canary", help="canary run folder of every corner, or folders with {corner} in place of its name")
    parser.add_argument("--ldo", help="ldo_loop run folder at tt")
    parser.add_argument("--sequence", help="retention run folder at tt whose run wrote sequence.dat")
    parser.add_argument("--model", help="model run folder at tt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    if not any((args.canary, args.ldo, args.sequence, args.model)):
        parser.error("name at least one run folder")
    out = Path(args.out)
    try:
        if args.canary:
            plot_canary(corner_runs(args.canary), out / "datasheet_canary.png")
        if args.ldo:
            plot_loop(args.ldo, out / "datasheet_ldo_loop.png")
        if args.sequence:
            plot_sequence(args.sequence, out / "datasheet_sequence.png")
        if args.model:
            plot_transfer(args.model, out / "datasheet_rail_dac.png")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
