#!/usr/bin/env python3
"""Map one canary_one's static failure voltage and decision time against load current and VCTRL.

Runs plain ngspice decks in a scratch folder, one corner a call, and prints the tables that
doc/canary_map.rst records. The load current is forced through a diode replica of the stress load.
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


def header(corner):
    process, vdd, temp, rescap = CORNERS[corner]
    rc = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}[rescap]
    pr = {"nom": "nom", "high": "high", "low": "low"}[rescap]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {PDK}/continuous/parameters_fet_{process}.spice",
              f".include {PDK}/continuous/parameters_res_{pr}.spice",
              f".include {PDK}/continuous/parameters_cap_{pr}.spice"]
    for name in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {PDK}/continuous/models_{name}.spice")
    lines += [f".include {PDK}/corners/{process}.spice",
              f".include {PDK}/corners/{process}/specialized_cells.spice",
              f".include {PDK}/rescap/{rc}.spice",
              f".include {PDK}/rescap/{rc}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}",
              f".include {ROOT}/spice/canary_one.spice",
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="+", choices=sorted(CORNERS))
    parser.add_argument("--out", default="build/canary_map")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    for corner in args.corners:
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
