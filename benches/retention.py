#!/usr/bin/env python3
"""Retention bench: trim at 27 C, calibrate, hold and read back both patterns, butterflies at the corner."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from avertbitloss import butterfly  # noqa: E402
from avertbitloss.trim import choose_trim, target_rail  # noqa: E402

ROWS = 16
COLUMNS = 16
CELLS = [(r, c) for r in range(ROWS) for c in range(COLUMNS)]
EDGE = 1e-9
PERIOD = 1e-6

# butterfly grids: a coarse pass down from the top finds the worst cell, a fine pass measures it
COARSE_TOP = 0.58
COARSE_TOP_HOT = 0.70
COARSE_BOTTOM = 0.10
COARSE_STEP = 0.06
COARSE_POINTS = 6
FINE_STEP = 0.010
FINE_POINTS = 10

# Bench resistors are open in the transient. The storage nodes are forced through 1 kOhm,
# because a stiffer force leaves Newton chasing attoamperes through it under abstol.
OPEN = "1e18"
STIFF = "10"
NODE_FORCE = "1000"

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

# Levels above the listed cells, read once so that the run sees one text
PARENTS = ("spice/sram_array.spice", "spice/canary_set.spice", "spice/avertbitloss.spice",
           "spice/interface.spice", "benches/periphery.spice")

CANARY_FORCE = ["rfcal", "rfcalb", "rfhold", "rfholdb", "rfrst", "rfrstb", "rfrail"]
ARRAY_FORCE = ["rfarray", "rfactg", "rfhen", "rfhenb"]
Q_FORCE = [f"rq{r}_{c}" for r, c in CELLS]
QB_FORCE = [f"rqb{r}_{c}" for r, c in CELLS]


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if value is None:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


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
        "",
        "* array and IP",
        f"xarr {word('wl', ROWS)} {word('bl', COLUMNS)} {word('blb', COLUMNS)} varray 0 sram_array",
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
        "Btrimcode trim_code 0 V = v(trim_set) < 0 ? floor(v(phase)/3 + 1e-6) : v(trim_set)",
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

    # Each canary test code takes three phase points: RESET at the rail, then HOLD twice.
    step = "(v(phase) - 3*floor(v(phase)/3 + 1e-6))"
    lines += [
        "",
        "* forcing for the butterflies and the canary test, open in the transient",
        f"Vfhigh force_high 0 {vdd}",
        "Vflow force_low 0 0",
        "Vfarray force_array 0 1.8",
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
        "Vfq force_q 0 0",
    ]
    for r, c in CELLS:
        lines.append(f"Rq{r}_{c} force_q xarr.xr{r}c{c}.q {OPEN}")
        lines.append(f"Rqb{r}_{c} force_q xarr.xr{r}c{c}.qb {OPEN}")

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
        # same front-end settings as signoff's own decks
        (deck.parent / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
            # ngspice drops trtol to 1 when XSPICE devices are present, which made the
            # sequence several times slower; 7 is its usual value
            "set xtrtol=7\n")
        self.log = open(log, "w")
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=deck.parent, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0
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

def butterfly_supply(spice, folder, supply, points):
    """Every cell's Q and then QB forced from 0 to the supply, written for avertbitloss.butterfly."""
    folder.mkdir(parents=True, exist_ok=True)
    spice.command(alter_all(ARRAY_FORCE, STIFF) + f"\nalter vfarray dc = {supply:.4f}")
    millivolts = int(round(supply * 1000))
    for side, forced, read in (("q", Q_FORCE, "qb"), ("qb", QB_FORCE, "q")):
        columns = " ".join(f"v(xarr.xr{r}c{c}.{read})" for r, c in CELLS)
        spice.command(alter_all(forced, NODE_FORCE))
        step = supply / points
        spice.command(f"dc vfq 0 {supply + step / 2:.6f} {step:.9g}\n"
                      f"wrdata {folder}/{side}_{millivolts:04d}.dat {columns}\ndestroy all")
        spice.command(alter_all(forced, OPEN))
    spice.command(alter_all(ARRAY_FORCE, OPEN))


def closed_at(folder, supply):
    """True when some cell's smaller lobe is closed at this supply of the folder."""
    for curves in butterfly.read_butterflies(folder).values():
        for curve in curves:
            if abs(curve.supply - supply) < 1e-6 and min(butterfly.lobe_sizes(curve)) <= 0:
                return True
    return False


def worst_cell(spice, folder, top=COARSE_TOP):
    coarse = folder / "coarse"
    supply = top
    butterfly_supply(spice, coarse, supply, COARSE_POINTS)
    while True:
        supply = round(supply - COARSE_STEP, 3)
        if supply < COARSE_BOTTOM:
            raise BenchError(f"every cell holds at {supply + COARSE_STEP:.2f} V; the butterflies must go lower")
        butterfly_supply(spice, coarse, supply, COARSE_POINTS)
        if closed_at(coarse, supply):
            break
    if supply + COARSE_STEP > top - 1e-6 and closed_at(coarse, top):
        raise BenchError(f"a cell is lost at {top} V already")

    fine = folder / "fine"
    steps = int(round(COARSE_STEP / FINE_STEP))
    for index in range(steps + 1):
        butterfly_supply(spice, fine, round(supply + index * FINE_STEP, 3), FINE_POINTS)
    worst = butterfly.worst_cell(butterfly.measure(fine))
    if worst.below_range:
        raise BenchError("the worst cell holds below the fine window")
    return worst


# Canary test at the target rail

def canary_flags(spice, target, vdd):
    spice.command(alter_all(CANARY_FORCE, STIFF) + f"\nalter vfrail dc = {target:.4f}")
    flags = " ".join(f"v(xip.fail{k})" for k in range(6))
    output = spice.command(f"dc vphase 0 47 1\nlet flagsum = {flags.replace(' ', ' + ')}\n"
                           + "\n".join(f"print flagsum[{3 * code + 2}]" for code in range(16))
                           + "\ndestroy all")
    values = [float(line.split("=")[1]) for line in output if line.strip().startswith("flagsum[")]
    if len(values) != 16:
        raise BenchError(f"canary test printed {len(values)} codes of 16")
    spice.command(alter_all(CANARY_FORCE, OPEN))
    return [value > vdd / 2 for value in values]


# Sequence

def sequence(spice, periphery, vdd, temp, trim):
    saves = ["v(varray)", "v(ready)", "v(error)", "v(xip.vrail)", "i(vdd)", "i(vref)"]
    saves += [f"v(code{i})" for i in range(6)]
    saves += [f"v(bl{c})" for c in range(COLUMNS)] + [f"v(blb{c})" for c in range(COLUMNS)]
    spice.command(f"option temp={temp}\nalter vtrimset dc = {trim}")
    # A shunt of 1e15 Ohm on every node keeps Newton from crawling on the nearly floating
    # nodes of the canaries and switch trees (11 iterations a time point without it, 4 with).
    # It is below a femtoampere at these rails, and the butterflies run without it.
    spice.command("save " + " ".join(saves) + f"\noption rshunt=1e15\ntran 20n {T_END} 0 100n uic\noption rshunt=1e30")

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
    # the save list of the sequence would otherwise also thin out every later analysis
    spice.command("destroy all\nsave all")
    return figures


def leakage(spice, held):
    """Array supply current at the held rail and at 1.8 V, each cell's low node held at 0 V."""
    low_nodes = [f"rq{r}_{c}" if checkerboard(r, c) == 0 else f"rqb{r}_{c}" for r, c in CELLS]
    spice.command(alter_all(ARRAY_FORCE, STIFF) + "\n" + alter_all(low_nodes, NODE_FORCE)
                  + "\nalter vfq dc = 0")
    currents = {}
    for name, level in (("held", held), ("full", 1.8)):
        output = spice.command(f"alter vfarray dc = {level:.4f}\nop\nlet leak = -i(vfarray)\nprint leak\ndestroy all")
        currents[name] = printed(output, "leak")
    spice.command(alter_all(ARRAY_FORCE, OPEN) + "\n" + alter_all(low_nodes, OPEN))
    return currents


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

    def lap(name):
        nonlocal started
        now = time.time()
        profile[name] = now - started
        started = now
        output = spice.command("rusage totiter traniter tranpoints trancuriters totanalysis loadtime")
        (work / f"rusage_{name}.txt").write_text("\n".join(output) + "\n")

    try:
        lap("load")
        # trim at 27 C on this die
        worst_27 = worst_cell(spice, work / "butterfly_27")
        lap("butterfly_27")
        target = target_rail(worst_27.vret)
        fails = canary_flags(spice, target, vdd)
        lap("trim")
        trim, reached = choose_trim(fails)
        print(f"vret_max_27_mv = {worst_27.vret * 1e3:.2f}")
        print(f"trim_target_mv = {target * 1e3:.1f}")
        print(f"trim = {trim}")
        print(f"trim_reached = {int(reached)}")

        # calibrate, hold and read back at the corner
        figures = sequence(spice, periphery, vdd, temp, trim)
        lap("sequence")

        # butterflies and leakage at the corner, same circuit
        worst = worst_27 if abs(temp - 27) < 1e-6 else worst_cell(spice, work / "butterfly_corner", COARSE_TOP_HOT)
        lap("butterfly_corner")
        leak = leakage(spice, figures["held"])
        lap("leakage")
    finally:
        spice.close()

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
    print(f"ngspice_wall_s = {spice.seconds:.0f}")
    for name, seconds in profile.items():
        print(f"profile_{name}_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, butterfly.ButterflyError) as error:
        print(f"retention: {error}", file=sys.stderr)
        sys.exit(1)
