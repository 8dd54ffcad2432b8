#!/usr/bin/env python3
"""Retention bench: trim at 27 C, calibrate, hold and read back both patterns, butterflies at the corner."""

import bisect
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from avertbitloss import butterfly  # noqa: E402
from avertbitloss.bench import SPICEINIT, BenchError, env  # noqa: E402
from avertbitloss.trim import search_trim, target_rail  # noqa: E402

ROWS = 16
COLUMNS = 16
CELLS = [(r, c) for r in range(ROWS) for c in range(COLUMNS)]
EDGE = 1e-9
PERIOD = 1e-6

# Butterfly grids. One DC analysis sweeps every cell over a set of supplies: a coarse set
# finds each cell's bracket, a fine set at 10 mV measures the worst cell.
COARSE_TOP = 0.58
COARSE_BOTTOM = 0.16
COARSE_STEP = 0.06
COARSE_POINTS = 4
CORNER_BELOW = 0.12
CORNER_ABOVE = 0.18
FINE_STEP = 0.010
FINE_POINTS = 10
FINE_SUPPLIES = 6
SUPPLY_FLOOR = 0.04
SUPPLY_CEILING = 1.0

# Bench forcing is open in the transient. Storage nodes are forced through 1 mS, because a
# stiffer force leaves Newton chasing attoamperes through it under abstol.
OPEN = "1e18"
STIFF = "10"
NODE_SIEMENS = 1e-3

# Options of each analysis. Only the transient gets the node shunt. In the DC analyses the shunt
# saved nothing, and on a die without mismatch it made every butterfly point fall back to gmin
# stepping. Bypass with abstol at 1e-12 made the transient a fifth faster but changed the reads
# of a marginal tt sample (6 bit errors in place of 0), so the transient keeps abstol at 1e-17.
# The butterflies allow 500 Newton iterations a DC point (itl2) where ngspice allows 50. At 0 C a
# point where many cells flip takes up to about 150, and past the limit ngspice solves the whole
# circuit again from scratch, by gmin stepping that gets the same limit for each step. On
# ss_cold sample 2 such a restart ran for over half an hour. The other analyses keep the default.
DC_OPTIONS = "option rshunt=1e30 abstol=1e-17 bypass=0 itl2=50"
BUTTERFLY_OPTIONS = "option rshunt=1e30 abstol=1e-17 bypass=0 itl2=500"
LEAKAGE_OPTIONS = DC_OPTIONS
TRAN_OPTIONS = "option rshunt=1e15 abstol=1e-17 bypass=0"
TRAN_MAX_STEP = "100n"

# timeline, seconds
T_RESET_END = 2e-6
T_WRITE_A = 2.2e-6
T_SLEEP_A = 4e-6
T_WAKE_A = 99e-6
T_READ_A = 103e-6
T_WRITE_B = 105e-6
T_SLEEP_B = 107e-6
T_WAKE_B = 135e-6
T_READ_B = 138e-6
T_END = 140e-6
STANDBY_WINDOW = (125e-6, 135e-6)
HELD_WINDOW = (89e-6, 99e-6)

READ_THRESHOLD = 0.1

# The controller's two-flop synchronizer reads the ORed flag on the clock edge 8 cycles into HOLD,
# and the FLIP after HOLD acts on it. Clock edges fall on 0.5 us + n us.
FLAG_SAMPLE = 8e-6
CLOCK_PHASE = 0.5e-6
TRIALS = 6

# canary failure voltage at trim code 15, bisected over the test rail to 2 mV
CODE15 = 15
# processes on which the bench bisects code 15's failure at 27 C
REACH_PROCESSES = ("fs",)
FAILURE_LOW = 0.30
FAILURE_HIGH = 0.80
FAILURE_STEPS = 8

# Trim test: RESET, then HOLD while the canary nodes are let go from 1 mS to 1e-14 S and
# left free for two more points. A plain DC HOLD from RESET lands Newton on the canary's
# saddle on most mismatch dice, which reads as a failure at every code.
HOLD_LOG_SIEMENS = -3
RELEASE_DECADES = 12
TRIAL_POINTS = RELEASE_DECADES + 2

# Levels above the listed cells, read once so that the run sees one text
PARENTS = ("spice/sram_array.spice", "spice/avertbitloss.spice",
           "spice/interface.spice", "benches/periphery.spice")

CANARY_FORCE = ["rfcal", "rfcalb", "rfhold", "rfholdb", "rfrst", "rfrstb", "rfrail"]
ARRAY_FORCE = ["rfarray", "rfactg", "rfhen", "rfhenb"]
Q_NODES = [f"v(xarr.xr{r}c{c}.q)" for r, c in CELLS]
QB_NODES = [f"v(xarr.xr{r}c{c}.qb)" for r, c in CELLS]

# modes of the cell forcing
MODE_OPEN = 0
MODE_BUTTERFLY = 1
MODE_PATTERN = 2


def checkerboard(row, column, inverse=False):
    return ((row + column) % 2) ^ int(inverse)


# Periphery stimulus

class Wave:
    def __init__(self, level=0):
        self.points = [(0.0, level)]
        self.level = level

    def set(self, when, level):
        if level == self.level:
            return
        self.points.append((when, self.level))
        self.points.append((when + EDGE, level))
        self.level = level

    def pwl(self, vdd):
        return " ".join(f"{t:.10g} {v * vdd:.4g}" for t, v in self.points)


class Periphery:
    """Wordline and bitline inputs of the kit-cell periphery, and the read strobes."""

    def __init__(self):
        names = (["drvb"] + [f"wli{r}" for r in range(ROWS)]
                 + [f"dbl{c}" for c in range(COLUMNS)] + [f"dblb{c}" for c in range(COLUMNS)])
        self.waves = {name: Wave() for name in names}
        self.strobes = []

    def write_row(self, start, row, bits):
        for column, bit in enumerate(bits):
            self.waves[f"dbl{column}"].set(start, bit)
            self.waves[f"dblb{column}"].set(start, 1 - bit)
        self.waves[f"wli{row}"].set(start + 10e-9, 1)
        self.waves[f"wli{row}"].set(start + 40e-9, 0)
        for column in range(COLUMNS):
            self.waves[f"dbl{column}"].set(start + 50e-9, 0)
            self.waves[f"dblb{column}"].set(start + 50e-9, 0)
        return start + 60e-9

    def read_row(self, start, row, tag, bits):
        # precharge through the drivers, release, then open the row
        for column in range(COLUMNS):
            self.waves[f"dbl{column}"].set(start, 1)
            self.waves[f"dblb{column}"].set(start, 1)
        self.waves["drvb"].set(start + 20e-9, 1)
        self.waves[f"wli{row}"].set(start + 25e-9, 1)
        for column, bit in enumerate(bits):
            self.strobes.append((tag, row, column, bit, start + 55e-9))
        self.waves[f"wli{row}"].set(start + 60e-9, 0)
        self.waves["drvb"].set(start + 65e-9, 0)
        for column in range(COLUMNS):
            self.waves[f"dbl{column}"].set(start + 65e-9, 0)
            self.waves[f"dblb{column}"].set(start + 65e-9, 0)
        return start + 80e-9

    def pattern(self, start, inverse, tag=None):
        for row in range(ROWS):
            bits = [checkerboard(row, c, inverse) for c in range(COLUMNS)]
            start = self.read_row(start, row, tag, bits) if tag else self.write_row(start, row, bits)
        return start


# Netlist

def butterfly_schedule():
    """Sources that step every cell through its butterflies in one DC sweep of vbfx.

    Each supply takes 2P + 2 points: Q forced from 0 to the supply (P + 1 points), then QB
    forced from 0 to the supply with Q released. The hand-over keeps the cell in the state
    it already holds, so Newton follows one branch and never restarts. The next supply
    starts with Q forced at 0 while QB is released high. In the pattern mode every cell
    has its low node held at 0 V, which gives the DC tests a known array state.
    """
    length = "(2*v(bf_points) + 2)"
    return [
        "Vbfx bf_x 0 0",
        f"Vbfmode bf_mode 0 {MODE_OPEN}",
        "Vbfpoints bf_points 0 10",
        "Vbfbase bf_base 0 0.3",
        "Vbfstep bf_step 0 0.01",
        "Vlevel array_level 0 1.8",
        "Bbfindex bf_index 0 V = floor(v(bf_x) + 0.5)",
        f"Bbfk bf_k 0 V = floor((v(bf_index) + 0.5) / {length})",
        f"Bbfu bf_u 0 V = v(bf_index) - {length} * v(bf_k)",
        "Bbfsupply bf_supply 0 V = v(bf_base) + v(bf_step) * v(bf_k)",
        "Bbfside bf_qside 0 V = v(bf_u) < v(bf_points) + 0.5 ? 1 : 0",
        "Bbfforce bf_force 0 V = (v(bf_qside) > 0.5 ? v(bf_u) : v(bf_u) - v(bf_points) - 1)"
        " / v(bf_points) * v(bf_supply)",
        "Bbfbutterfly bf_butterfly 0 V = abs(v(bf_mode) - 1) < 0.5 ? 1 : 0",
        "Bbfpattern bf_pattern 0 V = abs(v(bf_mode) - 2) < 0.5 ? 1 : 0",
        "Bbftarget bf_target 0 V = v(bf_butterfly) * v(bf_force)",
        "Bfarray force_array 0 V = v(bf_butterfly) > 0.5 ? v(bf_supply) : v(array_level)",
        f"Bbfgqa bf_gq_a 0 V = {NODE_SIEMENS} * (v(bf_butterfly) * v(bf_qside) + v(bf_pattern))",
        f"Bbfgqb bf_gq_b 0 V = {NODE_SIEMENS} * v(bf_butterfly) * v(bf_qside)",
        f"Bbfgqba bf_gqb_a 0 V = {NODE_SIEMENS} * v(bf_butterfly) * (1 - v(bf_qside))",
        f"Bbfgqbb bf_gqb_b 0 V = {NODE_SIEMENS} * (v(bf_butterfly) * (1 - v(bf_qside)) + v(bf_pattern))",
    ]


def netlist(header, cells, vdd, vref):
    header = re.sub(r"(?m)^\.temp .*$", ".temp 27", header)
    cosim = ROOT / "build" / "cosim" / "controller_cosim.so"
    if not cosim.is_file():
        raise BenchError(f"{cosim} is missing; run make cosim")

    periphery = Periphery()
    periphery.pattern(T_WRITE_A, inverse=False)
    periphery.pattern(T_READ_A, inverse=False, tag="a")
    periphery.pattern(T_WRITE_B, inverse=True)
    periphery.pattern(T_READ_B, inverse=True, tag="b")

    word = lambda prefix, count: " ".join(f"{prefix}{i}" for i in range(count))
    bit = lambda node, k: f"(floor(v({node})/{2 ** k}) - 2*floor(v({node})/{2 ** (k + 1)}))"
    lines = ["retention bench", header, cells]
    lines += [(ROOT / part).read_text() for part in PARENTS]
    lines += [
        f'.model controller_cosim d_cosim simulation="{cosim}"',
        ".option gmin=1e-18 abstol=1e-17 klu",
        "* Every DC analysis starts from forced bench states, where the plain Newton start never",
        "* converged, so operating points go straight to gmin stepping, in large steps.",
        ".option noopiter gminfactor=1000",
        "",
        "* array and IP",
        f"xarr {word('wl', ROWS)} {word('bl', COLUMNS)} {word('blb', COLUMNS)} varray_cells 0 sram_array",
        "* the array's own ammeter, so that leakage excludes the switches on VARRAY",
        "Vcells varray varray_cells 0",
        "xip vdd 0 vref varray clk rst_n sleep recal trim0 trim1 trim2 trim3",
        "+ ready error code0 code1 code2 code3 code4 code5 array_ok avertbitloss",
        f"xper vddp 0 drvb {word('wli', ROWS)} {word('dbl', COLUMNS)} {word('dblb', COLUMNS)}",
        f"+ {word('wl', ROWS)} {word('bl', COLUMNS)} {word('blb', COLUMNS)} periphery",
        "",
        "* supplies and reference through their source impedance",
        f"Vdd vdd_source 0 {vdd}",
        "Rdd vdd_source vdd 0.5",
        f"Vddp vddp_source 0 {vdd}",
        "Rddp vddp_source vddp 0.5",
        f"Vref vref_source 0 {vref}",
        "Rref vref_source vref 100",
        "",
        "* clock and pins",
        f"Vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)",
        "Rclk clk_source clk 100",
        f"Vrstn rst_n_source 0 pwl(0 0 {T_RESET_END} 0 {T_RESET_END + 2e-9} {vdd})",
        "Rrstn rst_n_source rst_n 100",
        f"Vsleep sleep_source 0 pwl(0 0 {T_SLEEP_A} 0 {T_SLEEP_A + 2e-9} {vdd} {T_WAKE_A} {vdd} "
        f"{T_WAKE_A + 2e-9} 0 {T_SLEEP_B} 0 {T_SLEEP_B + 2e-9} {vdd} {T_WAKE_B} {vdd} {T_WAKE_B + 2e-9} 0)",
        "Rsleep sleep_source sleep 100",
        "Vrecal recal_source 0 0",
        "Rrecal recal_source recal 100",
        "",
        "* trim pins, static in the sequence; the canary test steps them with the phase",
        "Vtrimset trim_set 0 -1",
        "Vphase phase 0 0",
        f"Btrimcode trim_code 0 V = v(trim_set) < 0 ? floor(v(phase)/{TRIAL_POINTS} + 1e-6) : v(trim_set)",
    ]
    for k in range(4):
        lines.append(f"Btrim{k} trim{k}_source 0 V = {vdd} * {bit('trim_code', k)}")
        lines.append(f"Rtrim{k} trim{k}_source trim{k} 1k")
    lines.append("")
    lines.append("* outputs see a pin load")
    for name in ["ready", "error", "array_ok"] + [f"code{i}" for i in range(6)]:
        lines.append(f"C{name} {name} 0 20f")
    lines.append("")
    lines.append("* periphery inputs")
    for name, wave in periphery.waves.items():
        lines.append(f"V{name} {name}_source 0 pwl({wave.pwl(vdd)})")
        lines.append(f"R{name} {name}_source {name} 100")

    # Each canary test code takes TRIAL_POINTS phase points: RESET at the rail, then HOLD
    # while the hold on the canary's nodes is released a decade a point.
    step = f"(v(phase) - {TRIAL_POINTS}*floor(v(phase)/{TRIAL_POINTS} + 1e-6))"
    lines += [
        "",
        "* forcing for the butterflies, the canary test and the leakage, open in the transient",
        f"Vfhigh force_high 0 {vdd}",
        "Vflow force_low 0 0",
        "Vfrail force_rail 0 0.9",
        f"Bfrst force_rst 0 V = {step} < 0.5 ? {vdd} : 0",
        f"Bfrstb force_rstb 0 V = {step} < 0.5 ? 0 : {vdd}",
        f"Rfarray force_array varray {OPEN}",
        f"Rfactg force_high xip.actg {OPEN}",
        f"Rfhen force_low xip.hen {OPEN}",
        f"Rfhenb force_high xip.henb {OPEN}",
        f"Rfrail force_rail xip.vrail {OPEN}",
        f"Rfcal force_high xip.cal {OPEN}",
        f"Rfcalb force_low xip.calb {OPEN}",
        f"Rfhold force_rstb xip.hold {OPEN}",
        f"Rfholdb force_rst xip.holdb {OPEN}",
        f"Rfrst force_rst xip.rst {OPEN}",
        f"Rfrstb force_rstb xip.rstb {OPEN}",
        "",
        "* written state of the canaries for the trim test, held through a conductance that",
        "* falls a decade each HOLD point, so that Newton leaves the state along its own branch",
        "Vcanmode can_mode 0 0",
        f"Bcanhold can_g 0 V = v(can_mode) * ({step} < {RELEASE_DECADES - 0.5} ?"
        f" pow(10, {HOLD_LOG_SIEMENS} - {step}) : 0)",
    ]
    for index in range(6):
        high, low = ("q", "qb") if index < 3 else ("qb", "q")
        lines.append(f"Bcanhigh{index} xip.xcan.{high}{index} 0 I = v(can_g) * (v(xip.xcan.{high}{index}) - v(force_rail))")
        lines.append(f"Bcanlow{index} xip.xcan.{low}{index} 0 I = v(can_g) * v(xip.xcan.{low}{index})")
    lines += butterfly_schedule()
    for r, c in CELLS:
        group = "b" if checkerboard(r, c) else "a"
        for node in ("q", "qb"):
            cell = f"xarr.xr{r}c{c}.{node}"
            lines.append(f"B{node}{r}_{c} {cell} 0 I = v(bf_g{node}_{group}) * (v({cell}) - v(bf_target))")
    lines.append("")
    lines.append("* written state")
    for r, c in CELLS:
        level = checkerboard(r, c)
        lines.append(f".ic v(xarr.xr{r}c{c}.q)={level * vdd} v(xarr.xr{r}c{c}.qb)={(1 - level) * vdd}")
    for index in range(6):
        high, low = ("q", "qb") if index < 3 else ("qb", "q")
        lines.append(f".nodeset v(xip.xcan.{high}{index})=0.9 v(xip.xcan.{low}{index})=0")
    lines.append(".end")
    return "\n".join(lines) + "\n", periphery


# ngspice session

class Spice:
    """One ngspice process in pipe mode, so that every step of the run sees the same mismatch draw."""

    ALLOWED_FAILURES = ()

    def __init__(self, deck, log):
        (deck.parent / ".spiceinit").write_text(SPICEINIT)
        self.log = open(log, "w")
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=deck.parent, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0
        self.points = 0
        self.seconds = 0.0
        self.command("set wr_singlescale\nset wr_vecnames")

    def command(self, text):
        self.count += 1
        marker = f"@@done{self.count}"
        tick = time.time()
        self.process.stdin.write(text + f"\necho {marker}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError(f"ngspice ended during: {text.splitlines()[0]}")
            self.log.write(line)
            line = line.rstrip("\n").replace("\r", "")
            if line.strip() == marker:
                break
            output.append(line)
        self.log.flush()
        self.seconds += time.time() - tick
        for line in output:
            lowered = line.lower()
            # source stepping is ngspice's last resort, so its failure is a failed operating point
            if re.match(r"^\s*error\b", lowered) or "failed!" in lowered or "singular matrix" in lowered \
                    or "timestep too small" in lowered or "no convergence" in lowered \
                    or "source stepping failed" in lowered:
                raise BenchError(f"ngspice: {line.strip()}")
        return output

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        finally:
            self.log.close()


def alter_all(names, value):
    return "\n".join(f"alter {name} {value}" for name in names)


def printed(output, name):
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)")
    for line in output:
        match = pattern.match(line)
        if match:
            return float(match.group(1))
    raise BenchError(f"ngspice printed no {name}")


# Butterflies

def write_table(path, names, rows):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def butterfly_pass(spice, folder, supplies, points):
    """Butterflies of every cell at equally spaced supplies, one DC analysis for all of them.

    The sweep is split into q_<mV>.dat and qb_<mV>.dat for avertbitloss.butterfly.
    """
    folder.mkdir(parents=True, exist_ok=True)
    step = supplies[1] - supplies[0] if len(supplies) > 1 else 0.0
    length = 2 * points + 2
    count = len(supplies) * length
    spice.command("\n".join([
        BUTTERFLY_OPTIONS,
        alter_all(ARRAY_FORCE, STIFF),
        f"alter vbfmode dc = {MODE_BUTTERFLY}",
        f"alter vbfpoints dc = {points}",
        f"alter vbfbase dc = {supplies[0]:.4f}",
        f"alter vbfstep dc = {step:.4f}",
        "delete all",
        "save v(bf_force) v(bf_supply) " + " ".join(QB_NODES + Q_NODES),
    ]))
    sweep = folder / f"sweep_{int(round(supplies[0] * 1000)):04d}.dat"
    spice.command(f"dc vbfx 0 {count - 0.75} 1\n"
                  f"wrdata {sweep} v(bf_force) v(bf_supply) {' '.join(QB_NODES + Q_NODES)}\ndestroy all")
    spice.points += count
    spice.command("\n".join([DC_OPTIONS, f"alter vbfmode dc = {MODE_OPEN}", alter_all(ARRAY_FORCE, OPEN),
                              "delete all", "save all"]))

    lines = [line for line in sweep.read_text().splitlines() if line.strip()]
    rows = [[float(field) for field in line.split()[1:]] for line in lines[1:]]
    for millivolts, (q_rows, qb_rows) in butterfly.split_sweep(rows, supplies, points).items():
        write_table(folder / f"q_{millivolts:04d}.dat", ["v-sweep"] + QB_NODES, q_rows)
        write_table(folder / f"qb_{millivolts:04d}.dat", ["v-sweep"] + Q_NODES, qb_rows)


def smaller_lobes(folder):
    """{cell: (supplies, smaller lobe sizes)} of every cell in the folder."""
    return {cell: ([curve.supply for curve in curves], [min(butterfly.lobe_sizes(curve)) for curve in curves])
            for cell, curves in butterfly.read_butterflies(folder).items()}


def grid(low, high, step):
    count = int(round((high - low) / step))
    return [round(low + index * step, 3) for index in range(count + 1)]


def worst_cell(spice, folder, low, high):
    """Worst cell of the array: a coarse pass brackets every cell, a 10 mV pass measures the worst."""
    coarse = folder / "coarse"
    supplies = grid(low, high, COARSE_STEP)[::-1]
    butterfly_pass(spice, coarse, supplies, COARSE_POINTS)
    for _ in range(4):
        lobes = smaller_lobes(coarse)
        tops = [supply for sizes in lobes.values() for supply, size in zip(*sizes) if size <= 0]
        bottom, top = min(lobes[next(iter(lobes))][0]), max(lobes[next(iter(lobes))][0])
        if tops and max(tops) >= top - 1e-6:
            if top + COARSE_STEP > SUPPLY_CEILING:
                raise BenchError(f"a cell is lost at {top:.2f} V already")
            more = grid(top + COARSE_STEP, top + 3 * COARSE_STEP, COARSE_STEP)[::-1]
        elif not tops:
            if bottom - COARSE_STEP < SUPPLY_FLOOR:
                raise BenchError(f"every cell holds at {bottom:.2f} V; the butterflies must go lower")
            more = grid(bottom - 2 * COARSE_STEP, bottom - COARSE_STEP, COARSE_STEP)[::-1]
        else:
            break
        butterfly_pass(spice, coarse, more, COARSE_POINTS)
    else:
        raise BenchError("the coarse butterflies bracket no cell")

    # the worst cell's crossing, interpolated between coarse supplies, centres the fine pass
    estimate = max(butterfly.retention_voltage(supplies, sizes)[0] for supplies, sizes in lobes.values())
    start = round(FINE_STEP * (int(estimate / FINE_STEP) - 2), 3)
    fine = folder / "fine"
    butterfly_pass(spice, fine, grid(start, start + (FINE_SUPPLIES - 1) * FINE_STEP, FINE_STEP), FINE_POINTS)
    for _ in range(4):
        lobes = smaller_lobes(fine)
        supplies = lobes[next(iter(lobes))][0]
        closed_top = any(sizes[1][-1] <= butterfly.CLOSED_TOLERANCE_V for sizes in lobes.values())
        if closed_top:
            top = max(supplies)
            more = grid(top + FINE_STEP, top + 3 * FINE_STEP, FINE_STEP)
        else:
            worst = butterfly.worst_cell(butterfly.measure(fine))
            if not worst.below_range:
                return worst
            bottom = min(supplies)
            more = grid(bottom - 3 * FINE_STEP, bottom - FINE_STEP, FINE_STEP)
        butterfly_pass(spice, fine, more, FINE_POINTS)
    raise BenchError("the fine butterflies do not bracket the worst cell")


# Canary test at the target rail

def canary_fails(spice, code, vdd):
    """RESET at the target rail, then HOLD with the canaries let go, at one trim code.

    True when a canary has left its written state at the last point.
    """
    flags = " + ".join(f"v(xip.fail{k})" for k in range(6))
    last = TRIAL_POINTS - 1
    output = spice.command(f"alter vtrimset dc = {code}\ndc vphase 0 {last} 1\nlet flagsum = {flags}\n"
                           f"print flagsum[{last}]\ndestroy all")
    spice.points += TRIAL_POINTS
    return printed(output, f"flagsum[{last}]") > vdd / 2


def canary_test(spice, rail):
    spice.command("\n".join([DC_OPTIONS, alter_all(CANARY_FORCE, STIFF), f"alter vfrail dc = {rail:.4f}",
                              f"alter vbfmode dc = {MODE_PATTERN}", "alter vcanmode dc = 1"]))


def canary_test_end(spice):
    spice.command("\n".join([alter_all(CANARY_FORCE, OPEN), f"alter vbfmode dc = {MODE_OPEN}",
                              "alter vcanmode dc = 0", "alter vtrimset dc = -1"]))


def trim_search(spice, target, vdd):
    canary_test(spice, target)
    (trim, reached), tried = search_trim(lambda code: canary_fails(spice, code, vdd))
    canary_test_end(spice)
    return trim, reached, tried


def failure_voltage(spice, code, vdd):
    """Test rail at which the canary set at this trim code fails, or None outside the bisection's range."""
    low, high = FAILURE_LOW, FAILURE_HIGH
    canary_test(spice, low)
    for _ in range(FAILURE_STEPS):
        middle = (low + high) / 2
        spice.command(f"alter vfrail dc = {middle:.4f}")
        if canary_fails(spice, code, vdd):
            low = middle
        else:
            high = middle

    # an end that the bisection never moved from was never tried
    ends = {FAILURE_LOW: True, FAILURE_HIGH: False}
    for end, fails in ends.items():
        if min(abs(low - end), abs(high - end)) < 1e-9:
            spice.command(f"alter vfrail dc = {end:.4f}")
            if canary_fails(spice, code, vdd) != fails:
                canary_test_end(spice)
                return None
    canary_test_end(spice)
    return (low + high) / 2


# Sequence

def sequence(spice, periphery, vdd, temp, trim, folder):
    saves = ["v(varray)", "v(ready)", "v(error)", "v(array_ok)", "v(xip.vrail)", "i(vdd)", "i(vref)"]
    saves += [f"v(code{i})" for i in range(6)]
    saves += [f"v(bl{c})" for c in range(COLUMNS)] + [f"v(blb{c})" for c in range(COLUMNS)]
    search_nodes = ["v(xip.hold)"] + [f"v(xip.fail{k})" for k in range(6)] + [f"v(xip.d{k})" for k in range(6)]
    saves += search_nodes
    spice.command(f"option temp={temp}\nalter vtrimset dc = {trim}")
    # A shunt of 1e15 Ohm on every node keeps Newton from crawling on the nearly floating
    # nodes of the canaries and switch trees (11 iterations a time point without it, 4 with).
    # It is below a femtoampere at these rails.
    spice.command("delete all\nsave " + " ".join(saves) + f"\n{TRAN_OPTIONS}\ntran 20n {T_END} 0 {TRAN_MAX_STEP} uic\n{DC_OPTIONS}")

    # waveform for the datasheet's sequence plot
    codes = " ".join(f"v(code{i})" for i in range(6))
    spice.command(f"wrdata sequence.dat v(varray) v(xip.vrail) v(ready) v(array_ok) v(error) {codes}")
    spice.command(f"wrdata search.dat {' '.join(search_nodes)}")

    half = vdd / 2
    commands = [f"let diff{c} = v(bl{c}) - v(blb{c})" for c in range(COLUMNS)]
    for tag, row, column, bit, when in periphery.strobes:
        commands.append(f"meas tran rd_{tag}_{row}_{column} find diff{column} at={when:.10g}")
    commands += [
        f"meas tran t_ready1 when v(ready)={half} rise=1",
        f"meas tran t_ready2 when v(ready)={half} rise=2",
        f"meas tran held avg v(varray) from={HELD_WINDOW[0]} to={HELD_WINDOW[1]}",
        "let supply = -(i(vdd) + i(vref))",
        f"meas tran standby avg supply from={STANDBY_WINDOW[0]} to={STANDBY_WINDOW[1]}",
        f"meas tran error_level find v(error) at={T_END - 0.1e-6}",
    ]
    commands += [f"meas tran code_bit{k} find v(code{k}) at={T_END - 0.1e-6}" for k in range(6)]
    output = spice.command("\n".join(commands))

    errors = 0
    for tag, row, column, bit, when in periphery.strobes:
        level = printed(output, f"rd_{tag}_{row}_{column}")
        if (bit == 1 and level < READ_THRESHOLD) or (bit == 0 and level > -READ_THRESHOLD):
            errors += 1
    figures = {name: printed(output, name) for name in
               ("t_ready1", "t_ready2", "held", "standby", "error_level")}
    figures["errors"] = errors
    figures["code"] = sum(1 << k for k in range(6) if printed(output, f"code_bit{k}") > half)

    # lowest VARRAY in the 5 us after each switch-over
    windows = {"sleep1": figures["t_ready1"] - 2e-6, "sleep2": figures["t_ready2"] - 2e-6,
               "wake1": T_WAKE_A, "wake2": T_WAKE_B}
    output = spice.command("\n".join(
        f"meas tran vmin_{name} min v(varray) from={start:.10g} to={start + 5e-6:.10g}"
        for name, start in windows.items()))
    for name in windows:
        figures[f"vmin_{name}"] = printed(output, f"vmin_{name}")
    figures["trials"] = search_trials(folder / "search.dat", vdd, T_SLEEP_A, figures["t_ready1"])
    # the save list of the sequence would otherwise also thin out every later analysis
    spice.command("destroy all\ndelete all\nsave all")
    return figures


def search_trials(path, vdd, start, end):
    """Code, flag at the controller's sample and the flag's rise into HOLD of each trial of the first search."""
    lines = path.read_text().split("\n")
    rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    half = vdd / 2
    time = [row[0] for row in rows]
    hold = [row[1] for row in rows]
    flag = [max(row[2:8]) for row in rows]
    bits = [row[8:14] for row in rows]

    def at(values, when):
        index = min(max(1, bisect.bisect_left(time, when)), len(time) - 1)
        t0, t1 = time[index - 1], time[index]
        share = 0.0 if t1 == t0 else (when - t0) / (t1 - t0)
        return values[index - 1] + share * (values[index] - values[index - 1])

    def crossings(values, low, high):
        found = []
        for index in range(1, len(time)):
            if low < time[index] <= high and values[index - 1] < half <= values[index]:
                t0, t1 = time[index - 1], time[index]
                found.append(t0 + (half - values[index - 1]) / (values[index] - values[index - 1]) * (t1 - t0))
        return found

    trials = []
    for begin in crossings(hold, start, end)[:TRIALS]:
        edge = CLOCK_PHASE + round((begin - CLOCK_PHASE) / PERIOD) * PERIOD
        sample = edge + FLAG_SAMPLE - EDGE
        code = sum(1 << k for k in range(6) if at([row[k] for row in bits], begin + PERIOD / 2) > half)
        flagged = at(flag, sample) > half
        rises = crossings(flag, begin, sample)
        rose = (rises[-1] - begin if rises else 0.0) if flagged else None
        trials.append((code, flagged, rose))
    return trials


def leakage(spice, held):
    """Current into the array's cells at the held rail and at 1.8 V, each cell's low node held at 0 V."""
    spice.command("\n".join([LEAKAGE_OPTIONS, alter_all(ARRAY_FORCE, STIFF), f"alter vbfmode dc = {MODE_PATTERN}"]))
    step = 1.8 - held
    output = spice.command(f"dc vlevel {held:.4f} {1.8 + step / 4:.4f} {step:.4f}\n"
                           "let leak = i(vcells)\nprint leak[0]\nprint leak[1]\ndestroy all")
    spice.points += 2
    spice.command("\n".join([alter_all(ARRAY_FORCE, OPEN), f"alter vbfmode dc = {MODE_OPEN}"]))
    return {"held": printed(output, "leak[0]"), "full": printed(output, "leak[1]")}


def hold_temperatures():
    """Temperatures of a later hold on the stored code, for the recalibration record (make recal)."""
    text = os.environ.get("RETENTION_HOLD_TEMPS", "").strip()
    try:
        return [float(item) for item in text.split(",")] if text else []
    except ValueError:
        raise BenchError(f"RETENTION_HOLD_TEMPS={text!r} is not a list of temperatures")


def main():
    header = Path(env("SIGNOFF_HEADER")).read_text()
    cells = Path(env("SIGNOFF_NETLIST")).read_text()
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    temp = float(env("SIGNOFF_TEMP"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))

    text, periphery = netlist(header, cells, vdd, vref)
    deck = work / "retention.sp"
    deck.write_text(text)
    started = time.time()
    spice = Spice(deck, work / "retention.log")
    profile = {}
    totals = {"iterations": 0, "timepoints": 0, "points": 0}

    def lap(name):
        nonlocal started
        now = time.time()
        output = spice.command("rusage totiter tranpoints")
        (work / f"rusage_{name}.txt").write_text("\n".join(output) + "\n")
        # before the first analysis ngspice has no counts to give
        counts = {"points": spice.points}
        for key, label in (("iterations", "Total iterations"), ("timepoints", "Transient timepoints")):
            counts[key] = printed(output, label) if any(label in line for line in output) else 0
        profile[name] = {"s": now - started}
        for key, value in counts.items():
            profile[name][key] = value - totals[key]
            totals[key] = value
        started = now

    try:
        lap("load")
        # trim at 27 C on this die
        worst_27 = worst_cell(spice, work / "butterfly_27", COARSE_BOTTOM, COARSE_TOP)
        lap("butterfly_27")
        target = target_rail(worst_27.vret)
        trim, reached, tried = trim_search(spice, target, vdd)
        lap("trim")
        # The top code's reach matters on the fs process, whose array's worst cell lies highest
        # (R27); the bisection costs about four CPU minutes, so the other processes skip it.
        vfail_code15 = None
        if os.environ.get("SIGNOFF_PROCESS", "") in REACH_PROCESSES:
            vfail_code15 = failure_voltage(spice, CODE15, vdd)
        lap("code15")
        print(f"vret_max_27_mv = {worst_27.vret * 1e3:.2f}")
        print(f"worst_cell_27 = {worst_27.cell}")
        print(f"trim_target_mv = {target * 1e3:.1f}")
        print(f"trim = {trim}")
        print(f"trim_reached = {int(reached)}")
        print(f"trim_codes_tried = {' '.join(str(code) for code in tried)}")
        if os.environ.get("SIGNOFF_PROCESS", "") in REACH_PROCESSES:
            if vfail_code15 is None:
                print(f"retention: code {CODE15} does not fail between {FAILURE_LOW} and {FAILURE_HIGH} V",
                      file=sys.stderr)
            else:
                print(f"vfail_code15_27c_mv = {vfail_code15 * 1e3:.1f}")
                # how far code 15 reaches above this die's worst cell, both at 27 C (R27 asks 70 mV)
                print(f"code15_reach_mv = {(vfail_code15 - worst_27.vret) * 1e3:.1f}")

        # calibrate, hold and read back at the corner
        figures = sequence(spice, periphery, vdd, temp, trim, work)
        lap("sequence")

        # butterflies and leakage at the corner, same circuit
        if abs(temp - 27) < 1e-6:
            worst = worst_27
        else:
            low = round(worst_27.vret - CORNER_BELOW, 2)
            worst = worst_cell(spice, work / "butterfly_corner", low, low + CORNER_BELOW + CORNER_ABOVE)
        lap("butterfly_corner")
        leak = leakage(spice, figures["held"])
        lap("leakage")

        # recalibration record: the stored rail against the worst cell at warmer holds
        warmer = {}
        for hold in hold_temperatures():
            spice.command(f"option temp={hold}")
            low = round(worst.vret - CORNER_BELOW, 2)
            warmer[hold] = worst_cell(spice, work / f"butterfly_{hold:g}c", low,
                                      low + CORNER_BELOW + CORNER_ABOVE)
        lap("hold_temperatures")
    finally:
        spice.close()
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(item.ru_utime + item.ru_stime for item in usage)

    print(f"bit_errors = {figures['errors']}")
    print(f"rail_margin_mv = {(figures['held'] - worst.vret) * 1e3:.2f}")
    print(f"cal_cycles = {int((figures['t_ready1'] - T_SLEEP_A) // PERIOD)}")
    print(f"standby_ua = {figures['standby'] * 1e6:.4f}")
    print(f"leak_ratio = {leak['held'] / leak['full']:.4f}")
    print(f"vrail_held_mv = {figures['held'] * 1e3:.2f}")
    print(f"vret_max_mv = {worst.vret * 1e3:.2f}")
    print(f"worst_cell = {worst.cell}")
    print(f"code = {figures['code']}")
    print(f"error = {int(figures['error_level'] > vdd / 2)}")
    for name in ("sleep1", "sleep2", "wake1", "wake2"):
        print(f"varray_min_{name}_mv = {figures[f'vmin_{name}'] * 1e3:.2f}")
    print(f"reuse_cycles = {int((figures['t_ready2'] - T_SLEEP_B) // PERIOD)}")
    for number, (code, flagged, rose) in enumerate(figures["trials"], 1):
        print(f"trial{number}_code = {code}")
        print(f"trial{number}_flag = {int(flagged)}")
        if rose is not None:
            print(f"trial{number}_flag_us = {rose * 1e6:.2f}")
    for hold, cell in warmer.items():
        print(f"vret_max_{hold:g}c_mv = {cell.vret * 1e3:.2f}")
        print(f"rail_margin_{hold:g}c_mv = {(figures['held'] - cell.vret) * 1e3:.2f}")
    print(f"ngspice_wall_s = {spice.seconds:.0f}")
    print(f"cpu_s = {cpu:.0f}")
    for name, counts in profile.items():
        print(f"profile_{name}_s = {counts['s']:.1f}")
        print(f"profile_{name}_dc_points = {counts['points']}")
        print(f"profile_{name}_iterations = {counts['iterations']:.0f}")
        print(f"profile_{name}_timepoints = {counts['timepoints']:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, butterfly.ButterflyError) as error:
        print(f"retention: {error}", file=sys.stderr)
        sys.exit(1)
