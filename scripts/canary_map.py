#!/usr/bin/env python3
"""Canary map: one canary_one against a forced load, and the whole canary set with mismatch.

Runs plain ngspice decks in a scratch folder, one corner a call, and prints the tables that
doc/canary_map.rst records. The plot option draws failure voltage against trim code from the
canary bench's logs.
"""
import argparse
import json
import os
import re
import subprocess
import sys

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CORNERS = {
    "tt": ("tt", 1.80, 27, "nom"),
    "ss_cold": ("ss", 1.62, 0, "high"),
    "ff_hot": ("ff", 1.98, 70, "low"),
    "sf_hot": ("sf", 1.62, 70, "nom"),
    "fs_hot": ("fs", 1.98, 70, "nom"),
    "ss_27": ("ss", 1.62, 27, "high"),
    "ff_27": ("ff", 1.98, 27, "low"),
    "sf_27": ("sf", 1.62, 27, "nom"),
    "fs_27": ("fs", 1.98, 27, "nom"),
}
LOADS = [0.3e-9, 1e-9, 3e-9, 10e-9]
VCTRLS = [round(0.04 * i, 3) for i in range(16)]
SEEDS = [1, 2, 3, 4]
SET_BLOCKS = ["bias", "vctrl_dac", "canary_bias", "canary_one", "canary_zero", "comparator", "sample_timer",
              "canary_set"]


def kit(corner, mismatch=0, seed=None):
    process, vdd, temp, rescap = CORNERS[corner]
    rc = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}[rescap]
    pr = {"nom": "nom", "high": "high", "low": "low"}[rescap]
    lines = [f".param MC_MM_SWITCH={mismatch} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {PDK}/continuous/parameters_fet_{process}.spice",
              f".include {PDK}/continuous/parameters_res_{pr}.spice",
              f".include {PDK}/continuous/parameters_cap_{pr}.spice"]
    for name in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {PDK}/continuous/models_{name}.spice")
    lines += [f".include {PDK}/corners/{process}.spice",
              f".include {PDK}/corners/{process}/specialized_cells.spice",
              f".include {PDK}/rescap/{rc}.spice",
              f".include {PDK}/rescap/{rc}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


def header(corner):
    lines = kit(corner)
    lines += [f".include {ROOT}/spice/canary_one.spice",
              ".option gmin=1e-18 abstol=1e-17",
              "VR vrail 0 0.95", "VC vctrl 0 0", "ILD 0 vload 1n",
              "XLD vload vload 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42",
              "X1 vrail vctrl rst rstb hold vload q qb 0 canary_one"]
    return "\n".join(lines) + "\n"


def run(folder, name, deck):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {path}")
    return result.stdout


def static_map(folder, corner):
    deck = "canary static map\n" + header(corner) + """VRST rst 0 0
VRSTB rstb 0 {vdd}
VH hold 0 {vdd}
.nodeset v(q)=0.95 v(qb)=0
.control
set num_threads=1
"""
    for load in LOADS:
        deck += f"alter ILD dc = {load}\n"
        for vctrl in VCTRLS:
            deck += f"""alter VC dc = {vctrl}
dc VR 0.95 0.05 -0.005
let dd = v(q) - v(qb)
let vf = -1
meas dc vf when dd=0.04 fall=1
echo "vfail {load} {vctrl} $&vf"
"""
    deck += ".endc\n.end\n"
    table = {}
    for line in run(folder, f"static_{corner}", deck).splitlines():
        m = re.match(r"vfail (\S+) (\S+) (\S+)", line)
        if m:
            table[(float(m[1]), float(m[2]))] = float(m[3])
    if len(table) != len(LOADS) * len(VCTRLS):
        sys.exit(f"{corner}: {len(table)} of {len(LOADS) * len(VCTRLS)} sweeps gave a value")
    return table


def decision_map(folder, corner, table):
    cases = []
    for load in LOADS:
        v = table[(load, 0.2)]
        if v > 0.1:
            cases.append((load, 0.2, round(v - 0.010, 4), "lsb"))

        # trial at the lowest rail code, well below a canary that fails near 0.70 V
        vctrl = min(VCTRLS, key=lambda c: abs(table[(load, c)] - 0.70))
        if table[(load, vctrl)] > 0.35:
            cases.append((load, vctrl, 0.30, "far"))
    deck = "canary decision map\n" + header(corner) + """VRST rst 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
VRSTB rstb 0 pwl(0 0 1u 0 1.0002u {vdd})
VH hold 0 pwl(0 0 1.0004u 0 1.0006u {vdd})
.ic v(q)=0 v(qb)=0.5
.control
set num_threads=1
"""
    for load, vctrl, vrail, kind in cases:
        deck += f"""alter ILD dc = {load}
alter VC dc = {vctrl}
alter VR dc = {vrail}
tran 5n 30u 0 20n uic
let dd = v(q) - v(qb)
let td = -1
meas tran td when dd=0.04 fall=1 from=1.0006u
echo "dec {load} {vctrl} {vrail} {kind} $&td"
"""
    deck += ".endc\n.end\n"
    out = []
    for line in run(folder, f"decision_{corner}", deck).splitlines():
        m = re.match(r"dec (\S+) (\S+) (\S+) (\S+) (\S+)", line)
        if m:
            td = float(m[5])
            out.append([float(m[1]), float(m[2]), float(m[3]), m[4], (td - 1.0006e-6) * 1e6 if td > 0 else None])
    return out


def set_deck(corner, mismatch, seed, written):
    """Whole canary set with its bias and VCTRL string, codes 0 and 15 swept down at 27 C.

    With mismatch a DC operating point does not always find the written state: the nodeset can be
    lost in gmin stepping, and a RESET released within the sweep can land on the metastable point.
    So each seed runs twice, once from nodesets alone and once with RESET on the first points
    (written=True), and a canary counts in the sweep that starts with it unflagged.
    """
    _, vdd, _, _ = CORNERS[corner]
    lines = ["canary set mismatch map"] + kit(corner, mismatch, seed)
    lines += [f".include {ROOT}/spice/{block}.spice" for block in SET_BLOCKS]
    lines += [".option gmin=1e-18 abstol=1e-17", "VDD vdd 0 {vdd}", "VREF vref 0 1.2"]
    for bit in range(4):
        lines += [f"VT{bit} t{bit} 0 0", f"VT{bit}B t{bit}b 0 {{vdd}}"]
    if written:
        release = "(v(vrail) > 0.9625 ? 1 : 0)"
        lines += [f"BRST rst 0 V = {vdd} * {release}", f"BRSTB rstb 0 V = {vdd} * (1 - {release})",
                  f"BHOLD hold 0 V = {vdd} * (1 - {release})", f"BHOLDB holdb 0 V = {vdd} * {release}"]
        top, first = 0.97, 4
    else:
        lines += ["VRST rst 0 0", "VRSTB rstb 0 {vdd}", "VHOLD hold 0 {vdd}", "VHOLDB holdb 0 0"]
        top, first = 0.95, 0
    lines += ["VCAL calen 0 {vdd}", "VCALB calenb 0 0", "VEN en 0 {vdd}", "VENB enb 0 0", f"VRAIL vrail 0 {top}",
              "XBIAS vref vbn vdd 0 bias",
              "XDAC vref t0 t1 t2 t3 t0b t1b t2b t3b en enb vctrl vdd 0 vctrl_dac",
              "XSET vrail vctrl vdd 0 vbn rst rstb hold holdb calen calenb f0 f1 f2 f3 f4 f5 canary_set"]
    high = {0: "q", 1: "q", 2: "q", 3: "qb", 4: "qb", 5: "qb"}
    for k in range(6):
        low = "qb" if high[k] == "q" else "q"
        lines.append(f".nodeset v(xset.{high[k]}{k})=0.95 v(xset.{low}{k})=0")
    lines += [".control", "set num_threads=1", "save " + " ".join(f"f{k}" for k in range(6))]
    for code in (0, 15):
        level = vdd if code == 15 else 0
        for bit in range(4):
            lines += [f"alter VT{bit} dc = {level}", f"alter VT{bit}B dc = {vdd - level}"]

        # each comparator's own flag, so the set's failure is the highest of the six
        lines.append(f"dc VRAIL {top} 0.1 -0.0025")
        for k in range(6):
            lines += ["let vf = -1", f"if v(f{k})[{first}] < {vdd / 2}",
                      f"  meas dc vf when v(f{k}) = {vdd / 2} rise = 1", "end",
                      f'echo "canary {code} {k} $&vf"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_map(folder, corner):
    """Failure voltage of codes 0 and 15 of each canary, nominal and over the fixed seeds."""
    rows = []
    for seed in [None] + SEEDS:
        name = f"set_{corner}_" + ("nominal" if seed is None else f"seed{seed}")
        found = {}
        for written in (False, True):
            deck = set_deck(corner, 0 if seed is None else 1, seed, written)
            out = run(folder, name + ("_reset" if written else "_nodeset"), deck)
            for line in out.splitlines():
                m = re.match(r"canary (\d+) (\d) (\S+)", line)
                if m and 0.05 < float(m[3]) < 0.94:
                    found.setdefault((int(m[1]), int(m[2])), float(m[3]))
        rows.append({"seed": seed, "code0": [found.get((0, k)) for k in range(6)],
                     "code15": [found.get((15, k)) for k in range(6)]})
    return rows


def plot(logs, png):
    """Failure voltage against trim code, one line a corner, from canary bench logs."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for log in logs:
        corner = os.path.basename(os.path.dirname(log))
        values = {}
        with open(log) as f:
            for line in f:
                m = re.match(r"vfail_mv_code(\d+) = (\S+)", line)
                if m and m[2] != "missing":
                    values[int(m[1])] = float(m[2])
        codes = sorted(values)
        ax.plot(codes, [values[c] for c in codes], marker="o", markersize=3, label=corner)
    ax.set_xlabel("trim code")
    ax.set_ylabel("failure voltage of the canary set (mV)")
    ax.set_xticks(range(16))
    ax.grid(True, alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(png, dpi=110)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", help="any of " + ", ".join(sorted(CORNERS)))
    parser.add_argument("--out", default="build/canary_map")
    parser.add_argument("--only-mismatch", action="store_true", help="skip the single-canary load map")
    parser.add_argument("--plot", nargs="+", metavar="LOG", help="canary bench logs to plot, one a corner")
    parser.add_argument("--png", default="doc/canary_map_codes.png")
    args = parser.parse_args()
    for corner in args.corners:
        if corner not in CORNERS:
            parser.error(f"unknown corner {corner}")
    args.out = os.path.abspath(args.out)
    os.makedirs(args.out, exist_ok=True)
    if args.plot:
        plot(args.plot, args.png)
    for corner in args.corners:
        process = CORNERS[corner][0]
        at27 = "tt" if process == "tt" else f"{process}_27"
        rows = mismatch_map(args.out, at27)
        with open(os.path.join(args.out, f"mismatch_{at27}.json"), "w") as f:
            json.dump(rows, f)
        print(f"# {at27}: failure voltage (mV) of canaries 0 to 5 and of the set")
        for row in rows:
            name = "nominal" if row["seed"] is None else f"seed {row['seed']}"
            for code in ("code0", "code15"):
                each = " ".join("missing" if v is None else f"{v * 1000:5.1f}" for v in row[code])
                worst = "missing" if None in row[code] else f"{max(row[code]) * 1000:5.1f}"
                print(f"{name:8s} {code:6s} {each}  set {worst}")
        if args.only_mismatch:
            continue
        table = static_map(args.out, corner)
        decisions = decision_map(args.out, corner, table)
        with open(os.path.join(args.out, f"map_{corner}.json"), "w") as f:
            json.dump({"corner": corner, "vctrl": VCTRLS, "load": LOADS,
                       "vfail": {f"{k[0]}:{k[1]}": v for k, v in table.items()}, "decision": decisions}, f)
        print(f"# {corner}: failure voltage (V) against VCTRL (V)")
        print("load_nA " + " ".join(f"{v:5.2f}" for v in VCTRLS))
        for load in LOADS:
            print(f"{load * 1e9:7.1f} " + " ".join(f"{table[(load, v)]:5.3f}" for v in VCTRLS))
        for load, vctrl, vrail, kind, td in decisions:
            shown = f"{td:.2f}" if td is not None else "none in 29 us"
            print(f"decision {kind} load_nA={load * 1e9:.1f} vctrl={vctrl} vrail={vrail} us={shown}")


if __name__ == "__main__":
    main()
