#!/usr/bin/env python3
"""Model bench: block runs give the real-number model its parameters, compared with a transistor search."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from avertbitloss import model_params  # noqa: E402
from avertbitloss.bench import SPICEINIT, BenchError, env  # noqa: E402
from avertbitloss.model_params import ModelError, numbers  # noqa: E402

TRIM = 9
CODES = 64
TRIM_CODES = 16
PERIOD = 1e-6
EDGE = 2e-9

# transistor search timeline, seconds
T_RESET_END = 2e-6
T_SLEEP = 3e-6
# 74 cycles of search and switch-over, then a few cycles for ready to reach the pins
T_SEARCH_END = T_SLEEP + 80e-6

# canary decision trials at the reference trim: RESET 1 us, then HOLD
TRIAL_RESET = 1e-6
TRIAL_HOLD = 14e-6
# distances below the static failure (V); the first trial sits above it
TRIAL_OFFSETS = (-0.010, 0.010, 0.020, 0.040, 0.080)
LOWEST_TRIAL = 0.30
# header-off run, for the load current and the node capacitance
LOAD_RAIL = 0.6
LOAD_LEVELS = (0.45, 0.35)
LOAD_WINDOW = (0.5e-6, 10e-6)
# fall stage: a slot after the trials forces the high nodes down from the rail of the trial one
# LSB below failure, at about the rate of that canary at tt (V/s)
FALL_TRIAL = 1
FALL_RATE = 5e3
SLOTS = len(TRIAL_OFFSETS) + 1

# array leakage: one sweep down from 1.8 V, so that every cell keeps its written state
LEAK_TOP = 1.8
LEAK_STEP = 0.075
LEAK_RAILS = (0.30, 0.45, 0.60, 0.75, 0.90, 1.20, 1.80)

# LDO operating points: VSET over the taps in the calibration bias, and the output
# resistance at three held rails in the sleep bias
TAP_LEVELS = tuple(round(0.150 + 0.045 * i, 3) for i in range(8))
ROUT_LEVELS = (0.155, 0.2, 0.3)
ROUT_LOAD = 2e-6
LDO_RUNS = (("cal", (1, 0), 0, TAP_LEVELS), ("sleep", (0, 1), 0, ROUT_LEVELS),
            ("sleep", (0, 1), ROUT_LOAD, ROUT_LEVELS))
SETTLE_CODES = (16, 32)
SETTLE_TIMES = (2e-6, 12e-6, 22e-6)
HOLD_CURRENT = 10e-6
HOLD_RAIL = 0.40

PARENTS = ("spice/avertbitloss.spice", "spice/interface.spice")
HIGH_NODES = ["q0", "q1", "q2", "qb3", "qb4", "qb5"]
LOW_NODES = ["qb0", "qb1", "qb2", "q3", "q4", "q5"]

# measures that a search expects to miss; their vectors keep the flag value set before them
EXPECTED_MISSES = ("ta", "tb", "tf", "vh", "vl", "vflag", "level", "vf", "ts", "vs", "sr", "tr", "vr", "vlr")



def bits(code, width):
    return [(code >> k) & 1 for k in range(width)]


def run_deck(work, name, text, timeout=900):
    """Runs one deck in batch mode and returns its printed figures."""
    deck = work / f"{name}.sp"
    log = work / f"{name}.log"
    deck.write_text(text)
    started = time.time()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {timeout} s")
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in output.splitlines():
        lowered = line.lower()
        # a measure that finds nothing is expected in a search, and its vector keeps its flag value
        if lowered.lstrip().startswith("meas") and "failed!" in lowered:
            continue
        expected = re.match(r"^\s*error: measure\s+([a-z_]+)", lowered)
        if expected and expected.group(1).rstrip("0123456789_") in EXPECTED_MISSES:
            continue
        if re.match(r"^\s*error\b", lowered) or "failed!" in lowered or "singular matrix" in lowered \
                or "timestep too small" in lowered or "no convergence" in lowered \
                or "source stepping failed" in lowered:
            raise BenchError(f"{name}: ngspice: {line.strip()}")
    figures = model_params.read_figures(output)
    figures["_seconds"] = time.time() - started
    return figures


# Canary set at every trim code, and its decision at the reference trim

def canary_deck(header, cells, vdd, vref):
    # Trim bits and the string's enable are parameters, because reset drops what alter set.
    trim_sources = []
    for k in range(4):
        trim_sources += [f"VT{k} t{k}s 0 dc {{tb{k}*{vdd}}}", f"RT{k} t{k}s t{k} 1k",
                         f"VT{k}B t{k}bs 0 dc {{(1-tb{k})*{vdd}}}", f"RT{k}B t{k}bs t{k}b 1k"]

    # decision trials: the rail steps to each trial level during RESET
    pwl_rail, pwl_rst, pwl_hold = [], [], []
    start = 0.0
    for index in range(SLOTS):
        release = start + TRIAL_RESET
        end = release + TRIAL_HOLD
        pwl_rail += [f"{start + 0.1e-6:.9g} {{vt{index - 1 if index else 0}}}",
                     f"{start + 0.2e-6:.9g} {{vt{index}}}", f"{end:.9g} {{vt{index}}}"]
        pwl_rst += [f"{start + EDGE:.9g} {vdd}", f"{release:.9g} {vdd}", f"{release + 0.2e-9:.9g} 0",
                    f"{end:.9g} 0"]
        pwl_hold += [f"{release + 1e-9:.9g} 0", f"{release + 1.2e-9:.9g} {vdd}", f"{end - 2e-9:.9g} {vdd}",
                     f"{end - 1.8e-9:.9g} 0"]
        start = end
    rst = " ".join(pwl_rst)
    rstb = " ".join(re.sub(r" (\S+)$", lambda m: f" {vdd - float(m.group(1)):.4g}", p) for p in pwl_rst)
    hold = " ".join(pwl_hold)
    holdb = " ".join(re.sub(r" (\S+)$", lambda m: f" {vdd - float(m.group(1)):.4g}", p) for p in pwl_hold)
    trial_params = " ".join(f"vt{i}=0.5" for i in range(SLOTS))
    # the forced slot: switches closed from its start, the node ramped from its release
    forced_start = len(TRIAL_OFFSETS) * (TRIAL_RESET + TRIAL_HOLD)
    forced_release = forced_start + TRIAL_RESET
    forced_end = forced_release + TRIAL_HOLD
    flags = ["f0", "f1", "f2", "f3", "f4", "f5"]
    saves = " ".join(["vctrl", "vrail", "vforce#branch", "xset.s"] + flags + [f"xset.{n}" for n in HIGH_NODES + LOW_NODES])

    lines = [
        "model bench: canary set over the trim codes, and its decision at the reference trim",
        header, cells,
        "* KLU lost the flag of the low codes at ss_cold and ran several times slower there.",
        "* A 10 fS shunt on every node lets Newton converge at each point of the static sweeps, as",
        "* in the canary bench; without it every point at ff_hot went through gmin stepping.",
        ".option gmin=1e-18 abstol=1e-17 rshunt=1e14",
        f".param {trial_params}",
        ".param tb0=0 tb1=0 tb2=0 tb3=0 den=1",
        f".param load_rail={LOAD_RAIL}",
        "",
        "* supplies",
        f"VDD vdd 0 {vdd}",
        f"VREF vref 0 {vref}",
        "",
        "* trim pins through the driver's output resistance",
        *trim_sources,
        "",
        "* controls in HOLD for the DC sweeps; the transients step through the trials",
        "* HOLDB feeds only the sample timer. It stays high in DC, so that S is high and each fall",
        "* stage's held copy follows its node instead of floating, which made the sweeps about twice as slow.",
        f"VRST rsts 0 dc 0 pwl(0 {vdd} {rst})",
        f"VRSTB rstbs 0 dc {vdd} pwl(0 0 {rstb})",
        f"VHOLD holds 0 dc {vdd} pwl(0 0 {hold})",
        f"VHOLDB holdbs 0 dc {vdd} pwl(0 {vdd} {holdb})",
        "RRST rsts rst 1k",
        "RRSTB rstbs rstb 1k",
        "RHOLD holds hold 1k",
        "RHOLDB holdbs holdb 1k",
        f"VCAL cals 0 {vdd}",
        "VCALB calbs 0 0",
        "RCAL cals calen 1k",
        "RCALB calbs calenb 1k",
        f"VEN ens 0 dc {{den*{vdd}}}",
        f"VENB enbs 0 dc {{(1-den)*{vdd}}}",
        "REN ens en 1k",
        "RENB enbs enb 1k",
        "",
        "* rail through its source impedance",
        "VRAIL vrails 0 dc 0.95 pwl(0 {vt0} " + " ".join(pwl_rail) + ")",
        "RRAIL vrails vrail 100",
        "",
        "* blocks",
        "XBIAS vref vbn vdd 0 bias",
        "XDAC vref t0 t1 t2 t3 t0b t1b t2b t3b en enb vctrl vdd 0 vctrl_dac",
        "XSET vrail vctrl vdd 0 vbn rst rstb hold holdb calen calenb f0 f1 f2 f3 f4 f5 canary_set",
        *[f"CF{k} f{k} 0 5f" for k in range(6)],
        "",
        "* high nodes forced for the load current and the flag level, open otherwise",
        f"VFORCE force 0 dc 0.4 pwl(0 {{vt{SLOTS - 1}}} {forced_release:.9g} {{vt{SLOTS - 1}}}"
        f" {forced_end:.9g} {{vt{SLOTS - 1} - {FALL_RATE * TRIAL_HOLD:g}}})",
        *[f"RFORCE{k} force xset.{node} 1e18" for k, node in enumerate(HIGH_NODES)],
        "* and in the last slot of the trials",
        f"VSWITCH switch 0 pwl(0 0 {forced_start:.9g} 0 {forced_start + EDGE:.9g} 1)",
        *[f"SFORCE{k} force xset.{node} switch 0 force_switch" for k, node in enumerate(HIGH_NODES)],
        ".model force_switch sw vt=0.5 vh=0.1 ron=1 roff=1e18",
        "",
        "* every canary starts in its written state",
        ".nodeset " + " ".join(f"v(xset.{n})=0.95" for n in HIGH_NODES),
        ".nodeset " + " ".join(f"v(xset.{n})=0" for n in LOW_NODES),
        ".ic " + " ".join(f"v(xset.{n})=0" for n in HIGH_NODES + LOW_NODES),
        "",
        ".control",
        "set num_threads=1",
        f"save {saves}",
        "setplot const",
        f"let vfail = -1 * unitvec({TRIM_CODES})",
        "op",
        "alter VRST dc = 0",
        f"alter VRSTB dc = {vdd}",
        f"alter VHOLD dc = {vdd}",
        f"alter VHOLDB dc = {vdd}",
        f"set half = {vdd / 2}",
        "set prev = -1",
    ]
    fmax = [
        "let m01 = (v(f0) + v(f1) + abs(v(f0) - v(f1))) / 2",
        "let m23 = (v(f2) + v(f3) + abs(v(f2) - v(f3))) / 2",
        "let m45 = (v(f4) + v(f5) + abs(v(f4) - v(f5))) / 2",
        "let m03 = (m01 + m23 + abs(m01 - m23)) / 2",
        "let fmax = (m03 + m45 + abs(m03 - m45)) / 2",
    ]

    # Failure voltage of each code: a 5 mV sweep in a window from 60 mV above to 30 mV below the
    # last code's failure (as in the canary bench, whose planted long unit needs the 60 mV),
    # a full sweep when the window misses, then a 1 mV sweep around the flag.
    for code in range(TRIM_CODES):
        lines.append(f"* trim code {code}")
        for k, level in enumerate(bits(code, 4)):
            lines.append(f"alter VT{k} dc = {level * vdd}")
            lines.append(f"alter VT{k}B dc = {(1 - level) * vdd}")
        lines += [
            "alter VRAIL dc = 0.95",
            "op",
            "let vc = v(vctrl)",
            f"echo \"vctrl_code{code} = $&vc\"",
            "set top = 0.95",
            "set stop = 0.1",
            "set window = 0",
            "if $prev > 0",
            "  let top_v = $prev + 0.06",
            "  let stop_v = $prev - 0.03",
            '  set top = "$&top_v"',
            '  set stop = "$&stop_v"',
            "  set window = 1",
            "end",
            "foreach pass 1 2 3",
            "  set sweep = 0",
            "  if $pass = 1",
            "    set sweep = 1",
            "    set vstart = $top",
            "    set vstop = $stop",
            "    set vstep = -0.005",
            "  end",
            "  if $pass = 2",
            f"    if vfail[{code}] < 0.05",
            "      if $window = 1",
            "        set sweep = 1",
            "        set vstart = 0.95",
            "        set vstop = 0.1",
            "        set vstep = -0.005",
            "      end",
            "    end",
            "  end",
            "  if $pass = 3",
            f"    if vfail[{code}] > 0.05",
            f"      let ftop = vfail[{code}] + 0.005",
            f"      let fstop = vfail[{code}] - 0.005",
            "      set sweep = 1",
            '      set vstart = "$&ftop"',
            '      set vstop = "$&fstop"',
            "      set vstep = -0.001",
            "    end",
            "  end",
            "  if $sweep = 1",
            "    dc VRAIL $vstart $vstop $vstep",
            *["    " + line for line in fmax],
            "    if fmax[0] < $half",
            "      if vecmax(fmax) > $half",
            "        meas dc vf when fmax = $half rise = 1",
            f"        let vfail[{code}] = vf",
            "      end",
            "    end",
            "  end",
            "end",
            f"let vf = vfail[{code}]",
            "if vf > 0.05",
            '  set prev = "$&vf"',
            "end",
            f"echo \"vfail_code{code} = $&vf\"",
            "destroy all",
        ]

    # reference trim for the rest
    for k, level in enumerate(bits(TRIM, 4)):
        lines.append(f"alter VT{k} dc = {level * vdd}")
        lines.append(f"alter VT{k}B dc = {(1 - level) * vdd}")
        lines.append(f"alterparam tb{k} = {level}")

    # load current: header off (VCTRL parked at VDD), each high node forced at 0.4 V
    lines += [
        "alter VEN dc = 0",
        f"alter VENB dc = {vdd}",
        "alter VRAIL dc = 0.6",
    ]
    for k in range(6):
        others = [j for j in range(6) if j != k]
        lines += [f"alter RFORCE{j} = 1e18" for j in others]
        lines += [f"alter RFORCE{k} = 1", "op", "let il = -vforce#branch", f"echo \"iload{k} = $&il\""]
    # comparator flag level: every high node forced down together, each comparator read alone
    lines += [f"alter RFORCE{k} = 1" for k in range(6)]
    lines.append("dc VFORCE 0.45 0 -0.005")
    for k in range(6):
        lines += [
            f"let diff = v(xset.{HIGH_NODES[k]}) - v(xset.{LOW_NODES[k]})",
            "let level = -1",
            f"if v(f{k})[0] < $half",
            f"  if vecmax(v(f{k})) > $half",
            f"    meas dc vflag when v(f{k}) = $half rise = 1",
            "    meas dc level find diff at = vflag",
            "  end",
            "end",
            f"echo \"flag_level{k} = $&level\"",
        ]
    lines.append("destroy all")
    lines += [f"alter RFORCE{k} = 1e18" for k in range(6)]

    # header off in HOLD: the high node falls at I_load / C
    release = TRIAL_RESET
    lines += [
        f"alterparam vt0 = {LOAD_RAIL}",
        "alterparam den = 0",
        "reset",
        f"tran 5n {TRIAL_RESET + TRIAL_HOLD:.9g} 0 20n uic",
    ]
    for k, node in enumerate(HIGH_NODES):
        lines += [
            f"let ta{k} = -1",
            f"let tb{k} = -1",
            f"meas tran ta{k} when v(xset.{node}) = {LOAD_LEVELS[0]} fall = 1 from = {release:.9g}",
            f"meas tran tb{k} when v(xset.{node}) = {LOAD_LEVELS[1]} fall = 1 from = {release:.9g}",
            f"meas tran va{k} find v(xset.{node}) at = {release + LOAD_WINDOW[0]:.9g}",
            f"meas tran vb{k} find v(xset.{node}) at = {release + LOAD_WINDOW[1]:.9g}",
            f"echo \"load_cross{k} = $&ta{k} $&tb{k}\"",
            f"echo \"load_window{k} = $&va{k} $&vb{k}\"",
        ]
    lines += ["alterparam den = 1", "destroy all"]

    # decision trials around the reference trim's failure
    lines += [
        f"let vref_fail = vfail[{TRIM}]",
        "if vref_fail > 0.05",
    ]
    for index, offset in enumerate(TRIAL_OFFSETS):
        lines += [
            f"  let level = vref_fail - {offset}",
            f"  if level < {LOWEST_TRIAL}",
            f"    let level = {LOWEST_TRIAL}",
            "  end",
            f"  alterparam vt{index} = $&level",
            f"  echo \"trial_rail{index} = $&level\"",
        ]
        if index == FALL_TRIAL:
            lines.append(f"  alterparam vt{SLOTS - 1} = $&level")
    # From the operating point, not from 0 V: the load gate then stands where the search finds it,
    # since the replica branch is on in sleep. From 0 V the replica pull-ups start fully on and
    # the load gate overshoots, so the first trials ran on a load some times too strong (R24);
    # at ss_cold that flagged a trial 10 mV above the failure, where the search flags none.
    lines += [
        "  reset",
        f"  tran 5n {SLOTS * (TRIAL_RESET + TRIAL_HOLD):.9g} 0 50n",
    ]
    start = 0.0
    for index in range(len(TRIAL_OFFSETS)):
        release = start + TRIAL_RESET + 1.2e-9
        end = start + TRIAL_RESET + TRIAL_HOLD - 5e-9
        lines += [
            f"  let ts{index} = -1",
            f"  meas tran ts{index} when v(xset.s) = $half fall = 1 from = {release:.9g} to = {end:.9g}",
        ]
        for k, (high, low) in enumerate(zip(HIGH_NODES, LOW_NODES)):
            tag = f"{index}_{k}"
            lines += [
                f"  let tf{tag} = -1",
                f"  let vh{tag} = -1",
                f"  let vl{tag} = -1",
                f"  let vs{tag} = -1",
                f"  if ts{index} > 0",
                f"    meas tran vs{tag} find v(xset.{high}) at = ts{index}",
                "  end",
                f"  meas tran kick{tag} min v(xset.{high}) from = {release:.9g} to = {release + 0.3e-6:.9g}",
                f"  meas tran last{tag} find v(f{k}) at = {end:.9g}",
                f"  if last{tag} > $half",
                f"    meas tran tf{tag} when v(f{k}) = $half rise = 1 from = {release:.9g} to = {end:.9g}",
                f"    if tf{tag} > 0",
                f"      meas tran vh{tag} find v(xset.{high}) at = tf{tag}",
                f"      meas tran vl{tag} find v(xset.{low}) at = tf{tag}",
                f"      let tf{tag} = tf{tag} - {release:.9g}",
                "    end",
                "  end",
                f"  echo \"trial{tag} = $&kick{tag} $&tf{tag} $&vh{tag} $&vl{tag} $&vs{tag}\"",
            ]
        lines += [
            f"  if ts{index} > 0",
            f"    let ts{index} = ts{index} - {release:.9g}",
            "  end",
            f"  echo \"sample{index} = $&ts{index}\"",
        ]
        start += TRIAL_RESET + TRIAL_HOLD

    # fall stage: the flag of the forced slot, and the node's fall from where it stood as S fell
    release = forced_release + 1.2e-9
    end = forced_end - 5e-9
    lines += [
        "  let sr = -1",
        f"  meas tran sr when v(xset.s) = $half fall = 1 from = {release:.9g} to = {end:.9g}",
    ]
    for k, (high, low) in enumerate(zip(HIGH_NODES, LOW_NODES)):
        lines += [
            f"  let tr{k} = -1",
            f"  let vsr{k} = -1",
            f"  let vr{k} = -1",
            f"  let vlr{k} = -1",
            "  if sr > 0",
            f"    meas tran vsr{k} find v(xset.{high}) at = sr",
            f"    meas tran before{k} find v(f{k}) at = sr",
            f"    meas tran after{k} find v(f{k}) at = {end:.9g}",
            f"    if before{k} < $half",
            f"      if after{k} > $half",
            f"        meas tran tr{k} when v(f{k}) = $half rise = 1 from = sr to = {end:.9g}",
            f"        if tr{k} > 0",
            f"          meas tran vr{k} find v(xset.{high}) at = tr{k}",
            f"          meas tran vlr{k} find v(xset.{low}) at = tr{k}",
            f"          let tr{k} = tr{k} - sr",
            "        end",
            "      end",
            "    end",
            "  end",
            f"  echo \"fall_ramp{k} = $&tr{k} $&vsr{k} $&vr{k} $&vlr{k}\"",
        ]
    lines += [
        "  if sr > 0",
        f"    let sr = sr - {release:.9g}",
        "  end",
        "  echo \"fall_sample = $&sr\"",
        "else",
        "  echo \"decision = missing\"",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Rail DAC, LDO and hold switch

def code_bits(name, source, vdd):
    lines = []
    for k in range(6):
        lines += [
            f"BD{name}{k} d{name}{k}s 0 V = {vdd} * (floor(v({source})/{2 ** k} + 1e-6)"
            f" - 2*floor(v({source})/{2 ** (k + 1)} + 1e-6))",
            f"RD{name}{k} d{name}{k}s d{name}{k} 1k",
            f"BD{name}{k}B d{name}{k}bs 0 V = {vdd} - v(d{name}{k}s)",
            f"RD{name}{k}B d{name}{k}bs d{name}{k}b 1k",
        ]
    word = " ".join([f"d{name}{k}" for k in range(6)] + [f"d{name}{k}b" for k in range(6)])
    return lines, word


def rail_common(header, cells, vdd, vref, title):
    return [
        title, header, cells,
        ".option gmin=1e-18 abstol=1e-15 klu",
        "",
        f"Vdd vdd 0 {vdd}",
        f"Vref vref 0 {vref}",
        "xbias vref vbn vdd 0 bias",
        "",
        "* enables and bleed through 1 kOhm",
        f"Ven ens 0 dc {vdd}",
        "Ren ens en 1k",
        "Venb enbs 0 dc 0",
        "Renb enbs enb 1k",
        f"Vcal cals 0 dc {vdd}",
        "Rcal cals cal 1k",
        "Vcalb calbs 0 dc 0",
        "Rcalb calbs calb 1k",
        "",
    ]


def ldo_nodesets(name, vdd, rail):
    return [
        f".nodeset v(vrail{name})={rail} v(div{name})={rail / 2} v(vbn)=0.62",
        f".nodeset v(xldo{name}.pg)={vdd - 0.9} v(xldo{name}.c)={vdd - 1.08} v(xldo{name}.pb)={vdd - 1.08}",
        f".nodeset v(xldo{name}.a)=0.6 v(xldo{name}.b)=0.6 v(xldo{name}.t)=1.2",
    ]


def rail_deck(header, cells, vdd, vref):
    """The rail DAC alone over its codes, the LDO alone from a set VSET, and the hold switch."""
    bits_lines, word = code_bits("a", "code", vdd)
    lines = rail_common(header, cells, vdd, vref,
                        "model bench: rail DAC transfer, LDO static output, hold switch")
    lines += [
        "* rail DAC alone, swept over its codes",
        "Vcode code 0 dc 0",
        *bits_lines,
        f"xdaca vref {word} vseta 0 rail_dac",
        "* the LDO's input gate",
        "Cseta vseta 0 50f",
        "",
        "* LDO alone from a set VSET, with an extra load for the output resistance",
        "Vsetb vsetb 0 dc 0.3",
        "xldob vsetb vrailb divb divb vdd 0 vbn en enb cal calb ldo",
        "Iloadb vrailb 0 dc 0",
        "",
        "* hold switch alone, from a held rail into a load current",
        f"Vhrail hrail 0 {HOLD_RAIL}",
        f"Vhen hen 0 {vdd}",
        "Vhenb henb 0 0",
        "xhold hrail harray hen henb vdd 0 hold_sw",
        f"Ihold harray 0 {HOLD_CURRENT}",
        "",
        "* the loop has too much gain for Newton from zero",
        *ldo_nodesets("b", vdd, 0.6),
        "",
        ".control",
        "set num_threads=1",
        "save v(vseta) v(vsetb) v(vrailb) v(hrail) v(harray)",
        "op",
        "let ron = (v(hrail) - v(harray)) / " + f"{HOLD_CURRENT}",
        "echo \"hold_r_ohm = $&ron\"",
        f"dc Vcode 0 {CODES - 1} 1",
        "wrdata dac.dat v(vseta)",
        "destroy all",
    ]
    # A DC sweep of VSET needed hundreds of iterations a point, so each point is its own operating point.
    for mode, (cal, calb), load, points in LDO_RUNS:
        lines += [f"alter Vcal dc = {cal * vdd}", f"alter Vcalb dc = {calb * vdd}", f"alter Iloadb dc = {load}"]
        for index, level in enumerate(points):
            lines += [f"alter Vsetb dc = {level}", "op", "let vr = v(vrailb)",
                      f"echo \"ldo_{mode}_{int(round(load * 1e9))}_{index} = {level} $&vr\"", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_deck(header, cells, vdd, vref):
    """DAC and LDO together, stepped between codes in each bias."""
    bits_lines, word = code_bits("s", "step", vdd)
    low, high = SETTLE_CODES
    lines = rail_common(header, cells, vdd, vref, "model bench: LDO settling after code steps")
    times = SETTLE_TIMES
    lines += [
        f"Vstep step 0 dc {low} pwl(0 {low} {times[0]} {low} {times[0] + EDGE} {high} "
        f"{times[1]} {high} {times[1] + EDGE} {low})",
        *bits_lines,
        f"xdacs vref {word} vsets 0 rail_dac",
        "xldos vsets vrails divs divs vdd 0 vbn en enb cal calb ldo",
        *ldo_nodesets("s", vdd, 0.30 + 0.01 * low),
        "",
        ".control",
        "set num_threads=1",
        "save v(vrails)",
    ]
    for mode, (cal, calb) in (("cal", (1, 0)), ("sleep", (0, 1))):
        lines += [
            f"alter Vcal dc = {cal * vdd}",
            f"alter Vcalb dc = {calb * vdd}",
            f"tran 20n {times[2]} 0 100n",
            f"wrdata settle_{mode}.dat v(vrails)",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(header, cells):
    lines = [
        "model bench: array leakage against its supply",
        header, cells,
        (ROOT / "spice" / "sram_array.spice").read_text(),
        ".option gmin=1e-18 abstol=1e-17 klu",
        "",
        "* checkerboard, wordlines and bitlines at 0 V",
        "Vcells cells 0 1.8",
        "xarray " + " ".join(["0"] * 48) + " cells 0 sram_array",
    ]
    for r in range(16):
        level = lambda c, side: LEAK_TOP if (r + c + side) % 2 == 0 else 0
        lines.append(".nodeset " + " ".join(
            f"v(xarray.xr{r}c{c}.q)={level(c, 0)} v(xarray.xr{r}c{c}.qb)={level(c, 1)}" for c in range(16)))
    lowest = min(LEAK_RAILS)
    lines += [".control", "set num_threads=1", "save vcells#branch",
              f"dc Vcells {LEAK_TOP} {lowest - LEAK_STEP / 2:.4f} -{LEAK_STEP}",
              "let leak = -vcells#branch"]
    for rail in LEAK_RAILS:
        index = int(round((LEAK_TOP - rail) / LEAK_STEP))
        lines += [f"let point = leak[{index}]", f"echo \"leak_{int(round(rail * 1000))}mv = $&point\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Transistor search of the IP without the array

def search_deck(header, cells, vdd, vref, trim):
    cosim = ROOT / "build" / "cosim" / "controller_cosim.so"
    if not cosim.is_file():
        raise BenchError(f"{cosim} is missing; run make cosim")
    lines = ["model bench: transistor search of the IP without the array", header, cells]
    lines += [(ROOT / part).read_text() for part in PARENTS]
    saves = ["v(ready)", "v(error)", "v(xip.vrail)", "v(varray)"] + [f"v(code{i})" for i in range(6)]
    saves += [f"v(xip.fail{k})" for k in range(6)] + [f"v(xip.xcan.{n})" for n in HIGH_NODES]
    saves += [f"v(xip.d{k})" for k in range(6)]
    lines += [
        f'.model controller_cosim d_cosim simulation="{cosim}"',
        ".option gmin=1e-18 abstol=1e-17 klu",
        "",
        "xip vdd 0 vref varray clk rst_n sleep recal trim0 trim1 trim2 trim3",
        "+ ready error code0 code1 code2 code3 code4 code5 array_ok avertbitloss",
        "* the array's supply capacitance on the port, without its cells",
        "Cport varray 0 2p",
        "",
        "* supplies and reference through their source impedance",
        f"Vdd vdd_source 0 {vdd}",
        "Rdd vdd_source vdd 0.5",
        f"Vref vref_source 0 {vref}",
        "Rref vref_source vref 100",
        "",
        "* clock and pins",
        f"Vclk clk_source 0 pulse(0 {vdd} 0.5u {EDGE} {EDGE} 0.498u 1u)",
        "Rclk clk_source clk 100",
        f"Vrstn rst_n_source 0 pwl(0 0 {T_RESET_END} 0 {T_RESET_END + EDGE} {vdd})",
        "Rrstn rst_n_source rst_n 100",
        f"Vsleep sleep_source 0 pwl(0 0 {T_SLEEP} 0 {T_SLEEP + EDGE} {vdd})",
        "Rsleep sleep_source sleep 100",
        "Vrecal recal_source 0 0",
        "Rrecal recal_source recal 100",
    ]
    for k, level in enumerate(bits(trim, 4)):
        lines += [f"Vtrim{k} trim{k}_source 0 {level * vdd}", f"Rtrim{k} trim{k}_source trim{k} 1k"]
    for name in ["ready", "error", "array_ok"] + [f"code{i}" for i in range(6)]:
        lines.append(f"C{name} {name} 0 20f")
    lines.append(".nodeset " + " ".join(f"v(xip.xcan.{n})=0.9" for n in HIGH_NODES))
    lines.append(".nodeset " + " ".join(f"v(xip.xcan.{n})=0" for n in LOW_NODES))
    half = vdd / 2
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        "option rshunt=1e15",
        f"tran 20n {T_SEARCH_END:.9g} 0 100n uic",
        "rusage totiter tranpoints",
        f"let t_ready = -1",
        f"meas tran t_ready when v(ready) = {half} rise = 1",
        f"meas tran error_level find v(error) at = {T_SEARCH_END - 0.1e-6:.9g}",
        *[f"meas tran code_bit{k} find v(code{k}) at = {T_SEARCH_END - 0.1e-6:.9g}" for k in range(6)],
        f"echo \"search_ready_s = $&t_ready\"",
        f"echo \"search_error_v = $&error_level\"",
        *[f"echo \"search_code_bit{k} = $&code_bit{k}\"" for k in range(6)],
        f"wrdata search.dat {' '.join(saves)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Parameters from the block runs

def canary_params(figures, vdd):
    vfail = [numbers(figures, f"vfail_code{code}") for code in range(TRIM_CODES)]
    missing = [code for code, value in enumerate(vfail) if value < 0.05]
    if missing:
        raise BenchError(f"no failure voltage found at trim codes {missing}")
    vctrl = [numbers(figures, f"vctrl_code{code}") for code in range(TRIM_CODES)]

    iload = [numbers(figures, f"iload{k}") for k in range(6)]
    rates = []
    for k in range(6):
        crossings = numbers(figures, f"load_cross{k}", 2)
        window = numbers(figures, f"load_window{k}", 2)
        rates.append(model_params.fall_rate(LOAD_LEVELS, crossings, LOAD_WINDOW, window))
    chosen = model_params.fastest_canary(rates)
    if rates[chosen] <= 0 or iload[chosen] <= 0:
        raise BenchError(f"canary {chosen}: load {iload[chosen]:g} A and fall rate {rates[chosen]:g} V/s")
    capacitance = iload[chosen] / rates[chosen]

    flags = [numbers(figures, f"flag_level{k}") for k in range(6)]
    if flags[chosen] <= 0:
        raise BenchError(f"comparator {chosen} never flagged its forced high node")
    rails = [numbers(figures, f"trial_rail{index}") for index in range(len(TRIAL_OFFSETS))]
    kick_low = numbers(figures, f"trial0_{chosen}", 5)[0]
    kick = rails[0] - kick_low

    # the first trial starts from rest, where the bias has not settled and S falls late
    samples = [numbers(figures, f"sample{index}") for index in range(len(TRIAL_OFFSETS))]
    if min(samples) <= 0:
        raise BenchError(f"S did not fall in every decision trial: {samples}")
    sample = sum(samples[1:]) / len(samples[1:])

    # the forced slot gives the fall stage's threshold, and the level stage must not flag first
    if numbers(figures, "fall_sample") <= 0:
        raise BenchError("S did not fall in the forced slot")
    flag_after, sampled, flagged_high, flagged_low = numbers(figures, f"fall_ramp{chosen}", 4)
    if flag_after <= 0:
        raise BenchError(f"comparator {chosen}: the fall stage did not flag the forced ramp")
    if flagged_high - flagged_low <= flags[chosen]:
        raise BenchError(f"comparator {chosen}: the level stage flagged the forced ramp")
    fall = sampled - flagged_high

    failure = vfail[TRIM]
    trials, trial_falls = [], []
    for index, rail in enumerate(rails):
        rows = [numbers(figures, f"trial{index}_{k}", 5) for k in range(6)]
        flagged = [(row[1], row) for row in rows if row[1] > 0]
        first = min(flagged)[1] if flagged else None
        trials.append((rail, failure - rail, first[1] * 1e6 if first else None))
        # the first flag's fall from its level when S fell, where the fall stage gave it
        late = first is not None and first[1] > samples[index] and first[2] - first[3] > flags[chosen]
        trial_falls.append(first[4] - first[2] if late else None)
    rate_us = rates[chosen] * 1e-6
    slope = model_params.fit_slope(trials, kick, flags[chosen], rate_us, sample * 1e6, fall, TRIAL_HOLD * 1e6)
    return {
        "vfail": vfail, "vctrl": vctrl,
        "canary_iload_na": iload[chosen] * 1e9,
        "canary_cnode_ff": capacitance * 1e15,
        "canary_kick_mv": kick * 1e3,
        "canary_flag_mv": flags[chosen] * 1e3,
        "canary_slope_mv": slope * 1e3,
        "canary_sample_us": sample * 1e6,
        "canary_fall_mv": fall * 1e3,
        "canary_stuck": 0,
    }, {"canary": chosen, "trials": trials, "trial_falls": trial_falls, "rate_mv_us": rate_us * 1e3,
        "forced_from_mv": sampled * 1e3, "forced_flag_us": flag_after * 1e6}


def ldo_points(figures, mode, load, count):
    points = [numbers(figures, f"ldo_{mode}_{int(round(load * 1e9))}_{index}", 2) for index in range(count)]
    return [point[0] for point in points], [point[1] for point in points]


def rail_params(work, figures, settle):
    vset = [row[1] for row in model_params.read_table(work / "dac.dat", 1)]
    if len(vset) != CODES:
        raise BenchError(f"the rail DAC sweep gave {len(vset)} codes")
    inputs, outputs = ldo_points(figures, "cal", 0, len(TAP_LEVELS))
    gain, offset = model_params.fit_line(inputs, outputs)
    steps = model_params.rail_steps_mv(vset, inputs, outputs)
    rail = [model_params.interpolate(inputs, outputs, v) for v in vset]

    # output resistance at the held rail, in the sleep bias
    _, unloaded = ldo_points(figures, "sleep", 0, len(ROUT_LEVELS))
    _, loaded = ldo_points(figures, "sleep", ROUT_LOAD, len(ROUT_LEVELS))
    rout = sum(a - b for a, b in zip(unloaded, loaded)) / len(unloaded) / ROUT_LOAD

    taus = {}
    for mode in ("cal", "sleep"):
        rows = model_params.read_table(work / f"settle_{mode}.dat", 1)
        times, values = [row[0] for row in rows], [row[1] for row in rows]
        up = model_params.settling_tau_us(times, values, SETTLE_TIMES[0], SETTLE_TIMES[1])
        down = model_params.settling_tau_us(times, values, SETTLE_TIMES[1], SETTLE_TIMES[2])
        taus[mode] = (up, down)
    return {
        "vset": vset, "ldo_gain": gain, "ldo_offset": offset, "ldo_rout_kohm": rout / 1e3,
        "ldo_tau_cal_us": sum(taus["cal"]) / 2, "ldo_tau_sleep_us": sum(taus["sleep"]) / 2,
        "hold_r_kohm": numbers(figures, "hold_r_ohm") / 1e3,
    }, {"steps": steps, "rail": rail, "taus": taus}


def leakage_params(figures):
    rails = sorted(LEAK_RAILS)
    currents = [numbers(figures, f"leak_{int(round(rail * 1000))}mv") for rail in rails]
    if any(current <= 0 for current in currents):
        raise BenchError(f"array leakage is not positive: {currents}")
    return {"leak_v": rails, "leak_na": [current * 1e9 for current in currents]}


# Model run

def run_model(work, params, trim):
    sources = [ROOT / "model" / "params.sv"] + sorted((ROOT / "model").glob("*_model.sv"))
    sources += [ROOT / "rtl" / "controller.sv", ROOT / "model" / "calibrate_tb.sv"]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    binary = work / "model.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources],
                                 capture_output=True, text=True)
    (work / "model_compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed, see {work / 'model_compile.log'}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+trim={trim}"],
                         capture_output=True, text=True, cwd=work, timeout=300)
    output = run.stdout + run.stderr
    (work / "model_run.log").write_text(output)
    if run.returncode != 0 or "FATAL" in output.upper() and "fatal" in output.lower():
        raise BenchError(f"the model run failed, see {work / 'model_run.log'}")
    figures = model_params.read_figures(output)
    return {name: numbers(figures, name) for name in
            ("model_code", "model_error", "model_cal_cycles", "model_vrail_mv")}


def search_result(figures, vdd):
    ready = numbers(figures, "search_ready_s")
    error = numbers(figures, "search_error_v") > vdd / 2
    code = sum(1 << k for k in range(6) if numbers(figures, f"search_code_bit{k}") > vdd / 2)
    if ready <= 0 and not error:
        raise BenchError("the transistor search raised neither ready nor error")
    cycles = int((ready - T_SLEEP) // PERIOD) if ready > 0 else -1
    return code, int(error), cycles


def main():
    header = Path(env("SIGNOFF_HEADER")).read_text()
    cells = Path(env("SIGNOFF_NETLIST")).read_text()
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    temp = float(env("SIGNOFF_TEMP"))
    vref = float(env("SIGNOFF_VREF"))
    (work / ".spiceinit").write_text(SPICEINIT)

    # The model records (make model-records) take the block runs and the model alone.
    search = os.environ.get("MODEL_SEARCH", "1") != "0"
    runs = {
        "canary": run_deck(work, "canary", canary_deck(header, cells, vdd, vref)),
        "rail": run_deck(work, "rail", rail_deck(header, cells, vdd, vref)),
        "settle": run_deck(work, "settle", settle_deck(header, cells, vdd, vref)),
        "leakage": run_deck(work, "leakage", leakage_deck(header, cells)),
    }
    if search:
        runs["search"] = run_deck(work, "search", search_deck(header, cells, vdd, vref, TRIM))

    params = {"vdd": vdd, "temp": temp}
    canary, canary_info = canary_params(runs["canary"], vdd)
    rail, rail_info = rail_params(work, runs["rail"], runs["settle"])
    params.update(canary)
    params.update(rail)
    params.update(leakage_params(runs["leakage"]))
    (work / "transfers.txt").write_text(
        "# made by benches/model.py: code, VSET (V), static VRAIL (V); trim code, VCTRL (V), failure (V)\n"
        + "".join(f"rail {code} {v:.6f} {r:.6f}\n" for code, (v, r) in enumerate(zip(params["vset"], rail_info["rail"])))
        + "".join(f"trim {code} {c:.6f} {f:.6f}\n" for code, (c, f) in enumerate(zip(params["vctrl"], params["vfail"]))))
    path = work / "params.txt"
    path.write_text(model_params.format_params(
        params, f"made by benches/model.py at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}"))

    started = time.time()
    model = run_model(work, path, TRIM)
    model_seconds = time.time() - started

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(item.ru_utime + item.ru_stime for item in usage)

    if search:
        code, error, cycles = search_result(runs["search"], vdd)
        print(f"code_error_lsb = {abs(int(model['model_code']) - code)}")
        print(f"transistor_code = {code}")
        print(f"transistor_error = {error}")
        print(f"transistor_cal_cycles = {cycles}")
    # what a canary that flags every trial below its static failure would store
    static = next((code for code, rail_v in enumerate(rail_info["rail"]) if rail_v >= params["vfail"][TRIM]), CODES)
    print(f"static_failure_code = {max(static, 1)}")
    print(f"model_code = {int(model['model_code'])}")
    print(f"model_error = {int(model['model_error'])}")
    print(f"model_cal_cycles = {int(model['model_cal_cycles'])}")
    print(f"model_vrail_mv = {model['model_vrail_mv']:.2f}")
    print(f"vfail_code{TRIM}_mv = {params['vfail'][TRIM] * 1e3:.1f}")
    print(f"vfail_code0_mv = {params['vfail'][0] * 1e3:.1f}")
    print(f"vfail_code15_mv = {params['vfail'][-1] * 1e3:.1f}")
    print(f"rail_code0_mv = {rail_info['rail'][0] * 1e3:.2f}")
    print(f"rail_code63_mv = {rail_info['rail'][-1] * 1e3:.2f}")
    print(f"rail_step_min_mv = {min(rail_info['steps']):.3f}")
    print(f"rail_step_max_mv = {max(rail_info['steps']):.3f}")
    print(f"ldo_gain = {params['ldo_gain']:.5f}")
    print(f"ldo_offset_mv = {params['ldo_offset'] * 1e3:.2f}")
    print(f"ldo_rout_kohm = {params['ldo_rout_kohm']:.3f}")
    for mode, (up, down) in rail_info["taus"].items():
        print(f"ldo_tau_{mode}_up_us = {up:.3f}")
        print(f"ldo_tau_{mode}_down_us = {down:.3f}")
    print(f"hold_r_kohm = {params['hold_r_kohm']:.4f}")
    for volts, current in zip(params["leak_v"], params["leak_na"]):
        print(f"leak_{int(round(volts * 1000))}mv_na = {current:.4f}")
    print(f"canary_index = {canary_info['canary']}")
    for name in ("canary_iload_na", "canary_cnode_ff", "canary_kick_mv", "canary_flag_mv", "canary_slope_mv",
                 "canary_sample_us", "canary_fall_mv"):
        print(f"{name} = {params[name]:.4g}")
    print(f"canary_rate_mv_us = {canary_info['rate_mv_us']:.4g}")
    print(f"canary_fall_forced_from_mv = {canary_info['forced_from_mv']:.1f}")
    print(f"canary_fall_forced_flag_us = {canary_info['forced_flag_us']:.3f}")
    for index, (rail_v, distance, flag_us) in enumerate(canary_info["trials"]):
        model_us = model_params.decision_time_us(
            rail_v, params["canary_kick_mv"] * 1e-3, params["canary_flag_mv"] * 1e-3,
            canary_info["rate_mv_us"] * 1e-3, distance, params["canary_slope_mv"] * 1e-3,
            params["canary_sample_us"], params["canary_fall_mv"] * 1e-3)
        trial_fall = canary_info["trial_falls"][index]
        print(f"trial{index}_below_mv = {distance * 1e3:.1f}")
        print(f"trial{index}_flag_us = {flag_us if flag_us is not None else -1:.3f}")
        print(f"trial{index}_model_flag_us = {model_us if model_us is not None else -1:.3f}")
        print(f"trial{index}_fall_mv = {trial_fall * 1e3 if trial_fall is not None else -1:.1f}")
    for name, figures in runs.items():
        print(f"{name}_s = {figures['_seconds']:.1f}")
    print(f"model_run_s = {model_seconds:.1f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
