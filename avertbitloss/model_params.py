"""Parameters of the real-number model from the model bench's block runs."""

import math
import re


class ModelError(Exception):
    pass


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
E_FOLD = 1.0 - math.exp(-1.0)


def read_figures(text):
    """{name: text} of every 'name = value' line that a deck printed."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def numbers(figures, name, count=1):
    """The values printed under name, as floats; a missing or garbled one is an error."""
    if name not in figures:
        raise ModelError(f"the block run printed no {name}")
    fields = figures[name].split()
    if len(fields) != count:
        raise ModelError(f"{name} = {figures[name]!r} is not {count} number(s)")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise ModelError(f"{name} = {figures[name]!r} is not a number")
    if any(math.isnan(value) or math.isinf(value) for value in values):
        raise ModelError(f"{name} = {figures[name]!r} is not finite")
    return values if count > 1 else values[0]


def read_table(path, columns):
    """Rows of an ngspice wrdata file: the scale, then one value a vector, each after its own scale."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise ModelError(f"{path}:{number}: {len(fields)} fields where {2 * columns} were expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 2:
        raise ModelError(f"{path} holds fewer than two points")
    return rows


# Rail DAC and LDO

def fit_line(xs, ys):
    """Least-squares gain and offset of y = gain * x + offset."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ModelError("a line needs two points or more")
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise ModelError("a line needs two distinct inputs")
    gain = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return gain, my - gain * mx


def interpolate(xs, ys, x):
    """Linear interpolation in a rising table, the end segments carried on."""
    if len(xs) < 2:
        raise ModelError("interpolation needs two points or more")
    for i in range(1, len(xs)):
        if xs[i] <= xs[i - 1]:
            raise ModelError("interpolation table does not rise")
    i = 1
    while i < len(xs) - 1 and x > xs[i]:
        i += 1
    return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - xs[i - 1]) / (xs[i] - xs[i - 1])


def rail_steps_mv(vset, ldo_vset, ldo_vrail):
    """Rises of the static rail between adjacent codes (mV): the DAC's taps through the LDO's transfer."""
    rail = [interpolate(ldo_vset, ldo_vrail, v) for v in vset]
    return [1000.0 * (b - a) for a, b in zip(rail, rail[1:])]


def settling_tau_us(times, values, step_at, until):
    """First-order time constant of a step response: the time to 1 - 1/e of the change (us).

    The change runs from the level just before the step to the level at until.
    """
    before = [v for t, v in zip(times, values) if t < step_at]
    after = [(t, v) for t, v in zip(times, values) if step_at <= t <= until]
    if not before or len(after) < 2:
        raise ModelError("the settling run does not cover the step")
    start, final = before[-1], after[-1][1]
    change = final - start
    if abs(change) < 1e-3:
        raise ModelError(f"the rail moved only {change * 1e3:.2f} mV at the step")
    target = start + E_FOLD * change
    previous_t, previous_v = step_at, start
    for t, v in after:
        if (v - target) * change >= 0:
            if v == previous_v:
                return (t - step_at) * 1e6
            crossing = previous_t + (t - previous_t) * (target - previous_v) / (v - previous_v)
            return (crossing - step_at) * 1e6
        previous_t, previous_v = t, v
    raise ModelError("the rail never reached 1 - 1/e of its step")


# Canary decision

def fall_rate(levels, crossings, window, window_values):
    """Fall rate of a high node (V/s): between two level crossings, else over a fixed window."""
    (high, low), (t_high, t_low) = levels, crossings
    if t_high > 0 and t_low > t_high:
        return (high - low) / (t_low - t_high)
    (t_a, t_b), (v_a, v_b) = window, window_values
    if t_b <= t_a:
        raise ModelError("the load window is empty")
    return (v_a - v_b) / (t_b - t_a)


def decision_time_us(rail, kick, flag, rate, distance, slope, sample_us, fall):
    """Time from the RESET release to the flag in the model's canary, for a trial distance below failure.

    The level stage flags once the node is below flag, the fall stage once it has fallen fall
    below its level at sample_us. All voltages in V, rate in V/us. None when the canary does not fall.
    """
    level_fall = rail - kick - flag
    if level_fall <= 0:
        return 0.0
    net = rate * (1.0 - math.exp(-distance / slope))
    if net <= 0:
        return None
    return min(level_fall / net, sample_us + fall / net)


def fit_slope(trials, kick, flag, rate, sample_us, fall, window_us, low=1e-4, high=1.0, points=400):
    """Header slope (V) that best gives the measured flag times of trials below failure.

    trials: (rail, distance below failure, flag time in us or None when no flag came within window_us).
    The fit minimises the squared log error of the flagged trials; a trial without a flag costs
    the log of how early the model would flag it.
    """
    usable = [trial for trial in trials if trial[1] > 0]
    if not usable:
        raise ModelError("no decision trial lies below the failure voltage")
    if rate <= 0:
        raise ModelError(f"the load does not pull the high node down (rate {rate:g} V/us)")

    def cost(slope):
        total = 0.0
        for rail, distance, measured in usable:
            model = decision_time_us(rail, kick, flag, rate, distance, slope, sample_us, fall)
            if measured is None:
                if model is not None and model < window_us:
                    total += math.log(window_us / max(model, 1e-9)) ** 2
            else:
                if model is None:
                    total += 100.0
                else:
                    total += math.log(max(model, 1e-9) / max(measured, 1e-9)) ** 2
        return total

    ratio = (high / low) ** (1.0 / (points - 1))
    candidates = [low * ratio ** i for i in range(points)]
    costs = [cost(slope) for slope in candidates]
    best = min(costs)
    # among equal costs the smallest slope, so that a run without flags gives a defined answer
    return next(slope for slope, value in zip(candidates, costs) if value <= best + 1e-12)


def fastest_canary(rates):
    """Index of the canary whose node falls fastest; the first of equals."""
    if not rates:
        raise ModelError("no canary rates")
    best = max(rates)
    return rates.index(best)


# Parameter file

ORDER = ("vdd", "temp", "vctrl", "vfail", "vset", "ldo_gain", "ldo_offset", "ldo_rout_kohm",
         "ldo_tau_cal_us", "ldo_tau_sleep_us", "hold_r_kohm", "leak_v", "leak_na", "canary_iload_na",
         "canary_cnode_ff", "canary_kick_mv", "canary_flag_mv", "canary_slope_mv", "canary_sample_us",
         "canary_fall_mv", "canary_stuck")
COUNTS = {"vctrl": 16, "vfail": 16, "vset": 64}


def format_params(values, comment):
    """Text of the parameter file that model/params.sv reads."""
    missing = [name for name in ORDER if name not in values]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {comment}"]
    for name in ORDER:
        value = values[name]
        items = value if isinstance(value, (list, tuple)) else [value]
        if name in COUNTS and len(items) != COUNTS[name]:
            raise ModelError(f"{name} needs {COUNTS[name]} values, has {len(items)}")
        if name in ("leak_v", "leak_na") and not 2 <= len(items) <= 16:
            raise ModelError(f"{name} needs 2 to 16 values, has {len(items)}")
        for item in items:
            if not isinstance(item, (int, float)) or math.isnan(item) or math.isinf(item):
                raise ModelError(f"{name} holds {item!r}")
        lines.append(name + " " + " ".join(f"{item:.6g}" for item in items))
    return "\n".join(lines) + "\n"
