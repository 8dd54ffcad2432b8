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
from avertbitloss.trim import choose_trim  # noqa: E402

ROWS = 16
COLUMNS = 16
EDGE = 1e-9
PERIOD = 1e-6

# butterfly grid
SUPPLY_LOW = 0.10
SUPPLY_HIGH = 0.56
SUPPLY_STEP = 0.010
SWEEP_POINTS = 20

# bench resistors: open in the transient, stiff while forcing
OPEN = "1e18"
STIFF = "1"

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

    def write_pattern(self, start, inverse):
        for row in range(ROWS):
            start = self.write_row(start, row, [checkerboard(row, c, inverse) for c in range(COLUMNS)])
        return start

    def read_pattern(self, start, tag, inverse):
        for row in range(ROWS):
            start = self.read_row(start, row, tag, [checkerboard(row, c, inverse) for c in range(COLUMNS)])
        return start


# Deck

def netlist(header, cells, temp, trim, vdd, vref):
    """The circuit common to every deck of this bench; only .temp and the trim levels differ."""
    header = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", header)
    cosim = ROOT / "build" / "cosim" / "controller_cosim.so"
    if not cosim.is_file():
        raise BenchError(f"{cosim} is missing; run make cosim")

    periphery = Periphery()
    periphery.write_pattern(T_WRITE_A, inverse=False)
    periphery.read_pattern(T_READ_A, "a", inverse=False)
    periphery.write_pattern(T_WRITE_B, inverse=True)
    periphery.read_pattern(T_READ_B, "b", inverse=True)

    lines = [header, cells]
    for part in ("spice/sram_array.spice", "spice/canary_set.spice", "spice/avertbitloss.spice",
                 "spice/interface.spice", "benches/periphery.spice"):
        lines.append(f".include {ROOT / part}")
    lines.append(f'.model controller_cosim d_cosim simulation="{cosim}"')
    lines.append(f".option gmin=1e-18 abstol=1e-17")

    word = lambda prefix, count: " ".join(f"{prefix}{i}" for i in range(count))
    lines += [
        "",
        "* array first, then the IP, so the trim deck and this one draw alike",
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
    ]
    for bit in range(4):
        level = vdd if (trim >> bit) & 1 else 0
        lines.append(f"Vtrim{bit} trim{bit}_source 0 {level}")
        lines.append(f"Rtrim{bit} trim{bit}_source trim{bit} 1k")
    lines.append("")
    lines.append("* outputs see a pin load")
    for name in ["ready", "error", "array_ok"] + [f"code{i}" for i in range(6)]:
        lines.append(f"C{name} {name} 0 20f")
    lines.append("")
    lines.append("* periphery inputs")
    for name, wave in periphery.waves.items():
        lines.append(f"V{name} {name}_source 0 pwl({wave.pwl(vdd)})")
        lines.append(f"R{name} {name}_source {name} 100")

    lines += [
        "",
        "* forcing for the butterflies and the canary table, open in the transient",
        f"Vfhigh force_high 0 {vdd}",
        "Vflow force_low 0 0",
        "Vfarray force_array 0 1.8",
        "Vfrail force_rail 0 0.9",
        f"Rfarray force_array varray {OPEN}",
        f"Rfactg force_high xip.actg {OPEN}",
        f"Rfhen force_low xip.hen {OPEN}",
        f"Rfhenb force_high xip.henb {OPEN}",
        f"Rfrail force_rail xip.vrail {OPEN}",
        f"Rfcal force_high xip.cal {OPEN}",
        f"Rfcalb force_low xip.calb {OPEN}",
        f"Rfhold force_high xip.hold {OPEN}",
        f"Rfholdb force_low xip.holdb {OPEN}",
        f"Rfrst force_low xip.rst {OPEN}",
        f"Rfrstb force_high xip.rstb {OPEN}",
        "Vfq force_q 0 0",
        "Vfqb force_qb 0 0",
    ]
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(f"Rq{row}_{column} force_q xarr.xr{row}c{column}.q {OPEN}")
            lines.append(f"Rqb{row}_{column} force_qb xarr.xr{row}c{column}.qb {OPEN}")

    lines.append("")
    lines.append("* written state and reset canaries")
    for row in range(ROWS):
        for column in range(COLUMNS):
            bit = checkerboard(row, column)
            lines.append(f".ic v(xarr.xr{row}c{column}.q)={bit * vdd} v(xarr.xr{row}c{column}.qb)={(1 - bit) * vdd}")
    for index in range(6):
        high, low = ("q", "qb") if index < 3 else ("qb", "q")
        lines.append(f".nodeset v(xip.xcan.{high}{index})=0.95 v(xip.xcan.{low}{index})=0")
    return "\n".join(lines), periphery


def alter_all(names, value):
    return [f"alter {name} {value}" for name in names]


CANARY_FORCE = ["rfcal", "rfcalb", "rfhold", "rfholdb", "rfrst", "rfrstb", "rfrail"]
ARRAY_FORCE = ["rfarray", "rfactg", "rfhen", "rfhenb"]
Q_FORCE = [f"rq{r}_{c}" for r in range(ROWS) for c in range(COLUMNS)]
QB_FORCE = [f"rqb{r}_{c}" for r in range(ROWS) for c in range(COLUMNS)]


def butterfly_control(folder):
    """DC sweeps of every cell's Q and then QB at each array supply, written for avertbitloss.butterfly."""
    lines = alter_all(ARRAY_FORCE, STIFF)
    supplies = []
    supply = SUPPLY_LOW
    while supply <= SUPPLY_HIGH + 1e-9:
        supplies.append(round(supply, 3))
        supply += SUPPLY_STEP
    q_nodes = " ".join(f"v(xarr.xr{r}c{c}.q)" for r in range(ROWS) for c in range(COLUMNS))
    qb_nodes = " ".join(f"v(xarr.xr{r}c{c}.qb)" for r in range(ROWS) for c in range(COLUMNS))
    for side, forced, read in (("q", Q_FORCE, qb_nodes), ("qb", QB_FORCE, q_nodes)):
        lines += alter_all(forced, STIFF)
        source = "vfq" if side == "q" else "vfqb"
        for supply in supplies:
            millivolts = int(round(supply * 1000))
            lines.append(f"alter vfarray dc = {supply}")
            lines.append(f"dc {source} 0 {supply} {supply / SWEEP_POINTS:.6g}")
            lines.append(f"wrdata {folder}/{side}_{millivolts:04d}.dat {read}")
            lines.append("destroy all")
        lines += alter_all(forced, OPEN)
    lines += alter_all(ARRAY_FORCE, OPEN)
    return lines


def canary_table_control(vdd):
    """Failure voltage of the canary set at each trim code, as the canary bench measures it."""
    lines = alter_all(CANARY_FORCE, STIFF)
    lines.append(f"let half = {vdd / 2}")
    lines.append("set top = 0.95")
    for code in range(16):
        for bit in range(4):
            lines.append(f"alter vtrim{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        lines.append("dc vfrail $top 0.05 -0.005")
        lines.append("let flags = v(xip.fail0) + v(xip.fail1) + v(xip.fail2) + v(xip.fail3) + v(xip.fail4) + v(xip.fail5)")
        lines.append("let vf = -1")
        lines.append("meas dc vf when flags = half rise = 1")
        lines.append(f'echo "table_code{code} = $&vf"')
        # each sweep starts 150 mV above the last failure, so a fall between codes still shows
        lines.append("let next_top = vf + 0.15")
        lines.append("if next_top > 0.95")
        lines.append("let next_top = 0.95")
        lines.append("end")
        lines.append("if next_top < 0.3")
        lines.append("let next_top = 0.95")
        lines.append("end")
        lines.append('set top = "$&next_top"')
        lines.append("destroy all")
    lines += alter_all(CANARY_FORCE, OPEN)
    return lines


def leakage_control(held):
    lines = alter_all(ARRAY_FORCE, STIFF)
    for name, level in (("held", held), ("full", 1.8)):
        lines.append(f"alter vfarray dc = {level}")
        lines.append("op")
        lines.append(f"let leak = -i(vfarray)")
        lines.append(f'echo "leak_{name} = $&leak"')
        lines.append("destroy all")
    return lines


def transient_control(periphery, vdd):
    saves = ["v(varray)", "v(ready)", "v(error)", "v(sleep)", "v(xip.vrail)", "i(vdd)", "i(vref)"]
    saves += [f"v(code{i})" for i in range(6)]
    saves += [f"v(bl{c})" for c in range(COLUMNS)] + [f"v(blb{c})" for c in range(COLUMNS)]
    lines = ["save " + " ".join(saves), f"tran 20n {T_END} 0 100n uic"]
    for column in range(COLUMNS):
        lines.append(f"let diff{column} = v(bl{column}) - v(blb{column})")
    for tag, row, column, bit, when in periphery.strobes:
        lines.append(f"meas tran rd_{tag}_{row}_{column} find diff{column} at={when:.10g}")
        lines.append(f'echo "read {tag} {row} {column} {bit} $&rd_{tag}_{row}_{column}"')
    half = vdd / 2
    lines += [
        f"meas tran t_ready1 when v(ready)={half} rise=1",
        f"meas tran t_ready2 when v(ready)={half} rise=2",
        f"meas tran held avg v(varray) from={HELD_WINDOW[0]} to={HELD_WINDOW[1]}",
        "let supply = -(i(vdd) + i(vref))",
        f"meas tran standby avg supply from={STANDBY_WINDOW[0]} to={STANDBY_WINDOW[1]}",
        'echo "t_ready1 = $&t_ready1"',
        'echo "t_ready2 = $&t_ready2"',
        'echo "held = $&held"',
        'echo "standby = $&standby"',
    ]
    # lowest VARRAY in the 5 us after each switch-over
    for name, start in (("sleep1", "t_ready1"), ("sleep2", "t_ready2")):
        lines.append(f"let from_{name} = {start} - 2e-6")
        lines.append(f"let to_{name} = {start} + 5e-6")
        lines.append(f"meas tran vmin_{name} min v(varray) from=$&from_{name} to=$&to_{name}")
        lines.append(f'echo "vmin_{name} = $&vmin_{name}"')
    for name, start in (("wake1", T_WAKE_A), ("wake2", T_WAKE_B)):
        lines.append(f"meas tran vmin_{name} min v(varray) from={start} to={start + 5e-6}")
        lines.append(f'echo "vmin_{name} = $&vmin_{name}"')
    for index in range(6):
        lines.append(f"meas tran code_bit{index} find v(code{index}) at={T_END - 0.1e-6}")
        lines.append(f'echo "code_bit{index} = $&code_bit{index}"')
    lines.append(f"meas tran error_level find v(error) at={T_END - 0.1e-6}")
    lines.append('echo "error_level = $&error_level"')
    return lines


def deck(title, body, control):
    return "\n".join([title, body, ".control", "set num_threads=1", "set wr_singlescale",
                      "set wr_vecnames", *control, ".endc", ".end", ""])


def run(path, log):
    # same front-end settings as signoff's own decks, so the draws and models match
    (path.parent / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=path.parent)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path.name} (exit {result.returncode}); see {log}")
    for line in text.splitlines():
        # a canary code that never fails within its sweep is expected, and reads as -1
        if "failed!" in line and "meas dc vf " in line:
            continue
        if re.match(r"^\s*Error", line) or "failed!" in line or "singular matrix" in line.lower():
            raise BenchError(f"{path.name}: {line.strip()}")
    return text


def values(text, pattern):
    found = {}
    for match in re.finditer(pattern, text, re.MULTILINE):
        found[match.group(1)] = float(match.group(2))
    return found


def measure_butterflies(folder):
    retentions = butterfly.measure(folder)
    worst = butterfly.worst_cell(retentions)
    if worst.below_range:
        raise BenchError(f"every cell holds at {SUPPLY_LOW} V; the butterfly sweep must start lower")
    return worst


def main():
    header = Path(env("SIGNOFF_HEADER")).read_text()
    cells = Path(env("SIGNOFF_NETLIST")).read_text()
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    temp = float(env("SIGNOFF_TEMP"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    wall = 0.0

    # trim at 27 C on this die
    trim_folder = work / "butterfly_27"
    trim_folder.mkdir(exist_ok=True)
    body, periphery = netlist(header, cells, 27, 0, vdd, vref)
    path = work / "trim.sp"
    path.write_text(deck("retention bench, trim at 27 C", body,
                         butterfly_control(trim_folder) + canary_table_control(vdd)))
    tick = time.time()
    text = run(path, work / "trim.log")
    wall += time.time() - tick
    worst_27 = measure_butterflies(trim_folder)
    table = values(text, r"^table_code(\d+) = (\S+)")
    if len(table) != 16:
        raise BenchError(f"canary table has {len(table)} codes of 16")
    failure = [table[str(code)] for code in range(16)]
    trim = choose_trim(failure, worst_27.vret)
    print(f"vret_max_27_mv = {worst_27.vret * 1e3:.2f}")
    for code, level in enumerate(failure):
        print(f"canary_fail_code{code}_mv = {level * 1e3:.1f}")
    print(f"trim = {trim.code}")
    print(f"trim_margin_mv = {trim.margin * 1e3:.1f}")

    # calibrate, hold and read back at the corner
    body, periphery = netlist(header, cells, temp, trim.code, vdd, vref)
    path = work / "sequence.sp"
    path.write_text(deck("retention bench, sequence", body, transient_control(periphery, vdd)))
    tick = time.time()
    text = run(path, work / "sequence.log")
    wall += time.time() - tick

    reads = re.findall(r"^read (\w) (\d+) (\d+) (\d) (\S+)$", text, re.MULTILINE)
    if len(reads) != 2 * ROWS * COLUMNS:
        raise BenchError(f"{len(reads)} read strobes of {2 * ROWS * COLUMNS}")
    errors = 0
    for tag, row, column, bit, level in reads:
        level = float(level)
        if (bit == "1" and level < READ_THRESHOLD) or (bit == "0" and level > -READ_THRESHOLD):
            errors += 1
    figures = values(text, r"^(t_ready1|t_ready2|held|standby|vmin_\w+|code_bit\d|error_level) = (\S+)$")
    for name in ("t_ready1", "t_ready2", "held", "standby", "error_level"):
        if name not in figures:
            raise BenchError(f"the sequence printed no {name}")
    code = sum((1 << bit) for bit in range(6) if figures[f"code_bit{bit}"] > vdd / 2)
    cal_cycles = int((figures["t_ready1"] - T_SLEEP_A) // PERIOD)
    held = figures["held"]

    # butterflies and leakage at the corner, same circuit
    corner_folder = work / "butterfly_corner"
    corner_folder.mkdir(exist_ok=True)
    control = leakage_control(held)
    if abs(temp - 27) > 1e-6:
        control = butterfly_control(corner_folder) + control
    body, periphery = netlist(header, cells, temp, trim.code, vdd, vref)
    path = work / "corner.sp"
    path.write_text(deck("retention bench, butterflies at the corner", body, control))
    tick = time.time()
    text = run(path, work / "corner.log")
    wall += time.time() - tick
    worst = worst_27 if abs(temp - 27) <= 1e-6 else measure_butterflies(corner_folder)
    leak = values(text, r"^leak_(held|full) = (\S+)$")
    if set(leak) != {"held", "full"}:
        raise BenchError("the corner deck printed no array leakage")

    print(f"bit_errors = {errors}")
    print(f"rail_margin_mv = {(held - worst.vret) * 1e3:.2f}")
    print(f"cal_cycles = {cal_cycles}")
    print(f"standby_ua = {figures['standby'] * 1e6:.4f}")
    print(f"leak_ratio = {leak['held'] / leak['full']:.4f}")
    print(f"vrail_held_mv = {held * 1e3:.2f}")
    print(f"vret_max_mv = {worst.vret * 1e3:.2f}")
    print(f"worst_cell = {worst.cell}")
    print(f"code = {code}")
    print(f"error = {int(figures['error_level'] > vdd / 2)}")
    for name in ("sleep1", "sleep2", "wake1", "wake2"):
        key = f"vmin_{name}"
        if key in figures:
            print(f"varray_min_{name}_mv = {figures[key] * 1e3:.2f}")
    print(f"reuse_cycles = {int((figures['t_ready2'] - T_SLEEP_B) // PERIOD)}")
    print(f"ngspice_wall_s = {wall:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, butterfly.ButterflyError) as error:
        print(f"retention: {error}", file=sys.stderr)
        sys.exit(1)
