import math
from pathlib import Path

import numpy as np
import pytest

from avertbitloss.butterfly import (
    Butterfly,
    ButterflyError,
    Retention,
    lobe_sizes,
    main,
    measure,
    read_butterflies,
    retention_voltage,
    split_sweep,
    worst_cell,
)

CASES = Path(__file__).parent / "cases"


# Synthetic cells

def inverter(x, supply, gain, switch):
    """Piecewise-linear inverter: gain about switch, clipped to the rails."""
    return np.clip(switch - gain * (x - switch), 0.0, supply)


class PwlCell:
    """Two PWL inverters of gain supply / vret. Without an offset the lobes are (supply - vret) / 2."""

    def __init__(self, vret, offset=0.0):
        self.vret = vret
        self.offset = offset

    def curves(self, supply, x):
        gain = supply / self.vret
        qb = inverter(x, supply, gain, supply / 2 + self.offset)
        q = inverter(x, supply, gain, supply / 2 - self.offset)
        return qb, q


def write_case(directory, cells, supplies_mv, points=401):
    """Write q_<mV>.dat and qb_<mV>.dat as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    directory.mkdir(parents=True, exist_ok=True)
    for millivolts in supplies_mv:
        supply = millivolts / 1000.0
        x = np.linspace(0.0, supply, points)
        for kind, response in (("q", "qb"), ("qb", "q")):
            names = ["v-sweep"] + [f"v(xarr.{name}.{response})" for name in cells]
            columns = [x]
            for cell in cells.values():
                qb, q = cell.curves(supply, x)
                columns.append(qb if kind == "q" else q)
            lines = [" " + " ".join(f"{name:<15}" for name in names)]
            for row in np.column_stack(columns):
                lines.append(" " + " ".join(f"{value: .8e}" for value in row) + " ")
            (directory / f"{kind}_{millivolts:04d}.dat").write_text("\n".join(lines) + "\n")
    return directory


SUPPLIES_MV = list(range(150, 301, 10))


@pytest.fixture
def two_cells(tmp_path):
    cells = {"xr0c1": PwlCell(0.2051), "xr3c2": PwlCell(0.2337)}
    return write_case(tmp_path / "case", cells, SUPPLIES_MV)


# Lobe sizes

@pytest.mark.parametrize("gain", [2.0, 4.0])
@pytest.mark.parametrize("supply", [1.0, 0.3])
def test_symmetric_lobe_matches_pwl_formula(gain, supply):
    x = np.linspace(0.0, supply, 2001)
    curve = inverter(x, supply, gain, supply / 2)
    expected = supply / 2 * (1 - 1 / gain)
    q_low, q_high = lobe_sizes(Butterfly(supply, x, curve, x, curve))
    assert q_low == pytest.approx(expected, abs=1e-6)
    assert q_high == pytest.approx(expected, abs=1e-6)


def test_asymmetric_lobes_are_the_switching_rectangles():
    # With a steep inverter the q_low lobe is m1 wide and s - m2 tall, the q_high lobe s - m1 by m2.
    supply, m1, m2 = 1.0, 0.4, 0.5
    x = np.linspace(0.0, supply, 4001)
    butterfly = Butterfly(supply, x, inverter(x, supply, 1000.0, m1), x, inverter(x, supply, 1000.0, m2))
    q_low, q_high = lobe_sizes(butterfly)
    assert q_low == pytest.approx(min(m1, supply - m2), abs=2e-3)
    assert q_high == pytest.approx(min(supply - m1, m2), abs=2e-3)


def test_swapping_the_halves_swaps_the_lobes():
    supply = 1.0
    x = np.linspace(0.0, supply, 4001)
    steep_a = inverter(x, supply, 1000.0, 0.3)
    steep_b = inverter(x, supply, 1000.0, 0.45)
    q_low, q_high = lobe_sizes(Butterfly(supply, x, steep_a, x, steep_b))
    swapped_low, swapped_high = lobe_sizes(Butterfly(supply, x, steep_b, x, steep_a))
    assert q_low == pytest.approx(0.3, abs=2e-3)
    assert q_high == pytest.approx(0.45, abs=2e-3)
    assert swapped_low == pytest.approx(0.45, abs=2e-3)
    assert swapped_high == pytest.approx(0.3, abs=2e-3)


def test_monostable_symmetric_cell_has_zero_lobes():
    supply = 0.2
    x = np.linspace(0.0, supply, 1001)
    curve = inverter(x, supply, 0.5, supply / 2)
    q_low, q_high = lobe_sizes(Butterfly(supply, x, curve, x, curve))
    assert q_low == pytest.approx(0.0, abs=1e-9)
    assert q_high == pytest.approx(0.0, abs=1e-9)


def test_monostable_skewed_cell_has_a_negative_lobe():
    # Gain below one with the switching points 0.1 apart: the single crossing sits off the
    # diagonal, and the lobe on the other side is closed by 0.1 V.
    supply = 1.0
    x = np.linspace(0.0, supply, 2001)
    butterfly = Butterfly(supply, x, inverter(x, supply, 0.8, 0.4), x, inverter(x, supply, 0.8, 0.5))
    q_low, q_high = lobe_sizes(butterfly)
    assert q_low == pytest.approx(-0.1, abs=1e-6)
    assert min(q_low, q_high) < 0


def test_decreasing_sweep_gives_the_same_lobes():
    supply = 1.0
    x = np.linspace(0.0, supply, 2001)
    curve = inverter(x, supply, 2.0, supply / 2)
    forward = lobe_sizes(Butterfly(supply, x, curve, x, curve))
    backward = lobe_sizes(Butterfly(supply, x, curve, x[::-1], curve[::-1]))
    assert backward == pytest.approx(forward, abs=1e-9)


# Retention voltage

def test_retention_interpolates_a_negative_closed_lobe():
    supplies = np.arange(0.15, 0.305, 0.01)
    sizes = (supplies - 0.2337) / 2
    vret, below_range = retention_voltage(supplies, sizes)
    assert vret == pytest.approx(0.2337, abs=1e-9)
    assert not below_range


def test_retention_extrapolates_when_closed_lobe_touches():
    supplies = np.arange(0.15, 0.305, 0.01)
    sizes = np.maximum((supplies - 0.2051) / 2, 0.0)
    vret, below_range = retention_voltage(supplies, sizes)
    assert vret == pytest.approx(0.2051, abs=1e-9)
    assert not below_range


def test_retention_below_range_is_flagged():
    supplies = [0.20, 0.21, 0.22]
    vret, below_range = retention_voltage(supplies, [0.01, 0.02, 0.03])
    assert below_range
    assert vret == pytest.approx(0.20)


def test_retention_closed_everywhere_raises():
    with pytest.raises(ButterflyError, match="closed at every supply"):
        retention_voltage([0.20, 0.21, 0.22], [-0.03, -0.02, 0.0])


def test_retention_closed_at_top_raises():
    with pytest.raises(ButterflyError, match="highest supply"):
        retention_voltage([0.20, 0.21, 0.22], [0.01, 0.02, -0.01])


def test_retention_from_files(two_cells):
    by_cell = {item.cell: item for item in measure(two_cells)}
    assert by_cell["xr0c1"].vret == pytest.approx(0.2051, abs=2e-5)
    assert by_cell["xr3c2"].vret == pytest.approx(0.2337, abs=2e-5)
    assert not any(item.below_range for item in by_cell.values())


def test_retention_of_a_skewed_cell_lies_above_its_symmetric_twin(tmp_path):
    cells = {"xr0c0": PwlCell(0.2051), "xr0c1": PwlCell(0.2051, offset=0.01)}
    by_cell = {item.cell: item for item in measure(write_case(tmp_path, cells, SUPPLIES_MV))}
    assert by_cell["xr0c1"].vret > by_cell["xr0c0"].vret + 5e-3


# Worst cell

def test_worst_cell_in_both_orders():
    low = Retention("xr0c0", 0.180, False)
    high = Retention("xr15c15", 0.231, False)
    assert worst_cell([low, high]).cell == "xr15c15"
    assert worst_cell([high, low]).cell == "xr15c15"


def test_worst_cell_tie_is_independent_of_order():
    first = Retention("xr2c10", 0.2, False)
    second = Retention("xr2c9", 0.2, False)
    assert worst_cell([first, second]).cell == "xr2c9"
    assert worst_cell([second, first]).cell == "xr2c9"


@pytest.mark.parametrize("order", [["xr0c1", "xr3c2"], ["xr3c2", "xr0c1"]])
def test_worst_cell_from_files_in_both_column_orders(tmp_path, order):
    table = {"xr0c1": PwlCell(0.2051), "xr3c2": PwlCell(0.2337)}
    cells = {name: table[name] for name in order}
    retentions = measure(write_case(tmp_path, cells, SUPPLIES_MV))
    assert worst_cell(retentions).cell == "xr3c2"


# Command line

def test_cli_prints_figures_and_writes_csv(two_cells, capsys):
    assert main([str(two_cells)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["vret_max_mv"]) == pytest.approx(233.7, abs=0.02)
    assert float(figures["vret_min_mv"]) == pytest.approx(205.1, abs=0.02)
    assert figures["worst_cell"] == "xr3c2"
    assert figures["cells_below_range"] == "0"
    rows = (two_cells / "retention.csv").read_text().splitlines()
    assert rows[0] == "cell,vret_mv,below_range"
    cells = [row.split(",") for row in rows[1:]]
    assert [cell[0] for cell in cells] == ["xr0c1", "xr3c2"]
    assert float(cells[0][1]) == pytest.approx(205.1, abs=0.02)
    assert float(cells[1][1]) == pytest.approx(233.7, abs=0.02)
    assert [cell[2] for cell in cells] == ["0", "0"]


def test_cli_fails_when_worst_cell_is_below_range(tmp_path):
    directory = write_case(tmp_path, {"xr0c0": PwlCell(0.1)}, [200, 210, 220])
    assert main([str(directory)]) == 2


def test_committed_case_reads():
    retentions = measure(CASES / "butterfly_two_cells")
    assert [item.cell for item in retentions] == ["xr0c0", "xr1c0"]
    assert worst_cell(retentions).cell == "xr1c0"
    assert worst_cell(retentions).vret == pytest.approx(0.200, abs=1e-6)
    assert retentions[0].vret == pytest.approx(0.190, abs=1e-6)


# One sweep over several supplies

def sweep_rows(cells, supplies_mv, points):
    """Rows of the bench's butterfly sweep: forced voltage, supply, every QB, every Q."""
    rows = []
    for millivolts in supplies_mv:
        supply = millivolts / 1000.0
        x = np.linspace(0.0, supply, points + 1)
        curves = [cell.curves(supply, x) for cell in cells.values()]
        for index, forced in enumerate(x):
            rows.append([forced, supply] + [qb[index] for qb, _ in curves] + [forced] * len(cells))
        for index, forced in enumerate(x):
            rows.append([forced, supply] + [forced] * len(cells) + [q[index] for _, q in curves])
    return rows


def write_split(directory, cells, tables):
    directory.mkdir(parents=True, exist_ok=True)
    for millivolts, (q_rows, qb_rows) in tables.items():
        for kind, read, rows in (("q", "qb", q_rows), ("qb", "q", qb_rows)):
            names = ["v-sweep"] + [f"v(xarr.{name}.{read})" for name in cells]
            lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
            (directory / f"{kind}_{millivolts:04d}.dat").write_text("\n".join(lines) + "\n")
    return directory


def test_split_sweep_gives_the_retention_of_each_cell(tmp_path):
    cells = {"xr0c1": PwlCell(0.2051), "xr3c2": PwlCell(0.2337)}
    supplies_mv = [300, 290, 280, 270, 260, 250, 240, 230, 220, 210, 200]
    tables = split_sweep(sweep_rows(cells, supplies_mv, 400), [mv / 1000 for mv in supplies_mv], 400)
    assert sorted(tables) == sorted(supplies_mv)
    by_cell = {item.cell: item for item in measure(write_split(tmp_path, cells, tables))}
    assert by_cell["xr0c1"].vret == pytest.approx(0.2051, abs=2e-4)
    assert by_cell["xr3c2"].vret == pytest.approx(0.2337, abs=2e-4)


def test_split_sweep_keeps_each_half_on_its_own_side():
    cells = {"xr0c0": PwlCell(0.2)}
    tables = split_sweep(sweep_rows(cells, [300], 4), [0.3], 4)
    q_rows, qb_rows = tables[300]
    assert [row[0] for row in q_rows] == pytest.approx([0.0, 0.075, 0.15, 0.225, 0.3])
    assert [row[0] for row in qb_rows] == pytest.approx([0.0, 0.075, 0.15, 0.225, 0.3])
    assert q_rows[0][1] == pytest.approx(0.3)
    assert q_rows[-1][1] == pytest.approx(0.0)
    assert qb_rows[0][1] == pytest.approx(0.3)


def test_split_sweep_rejects_a_short_sweep():
    rows = sweep_rows({"xr0c0": PwlCell(0.2)}, [300, 290], 4)
    with pytest.raises(ButterflyError, match="points"):
        split_sweep(rows[:-1], [0.3, 0.29], 4)


def test_split_sweep_rejects_a_supply_out_of_place():
    rows = sweep_rows({"xr0c0": PwlCell(0.2)}, [300, 290], 4)
    with pytest.raises(ButterflyError, match="expected"):
        split_sweep(rows, [0.3, 0.28], 4)


# Missing and garbled input

def garble(directory, name, old, new, count=1):
    path = directory / name
    path.write_text(path.read_text().replace(old, new, count))


def drop_line(directory, name, index):
    path = directory / name
    lines = path.read_text().splitlines()
    del lines[index]
    path.write_text("\n".join(lines) + "\n")


def test_missing_directory_fails(tmp_path):
    with pytest.raises(ButterflyError, match="not a directory"):
        read_butterflies(tmp_path / "absent")


def test_empty_directory_fails(tmp_path):
    with pytest.raises(ButterflyError, match="no q_"):
        read_butterflies(tmp_path)
    assert main([str(tmp_path)]) == 1


def test_missing_file_fails(two_cells):
    (two_cells / "qb_0200.dat").unlink()
    with pytest.raises(ButterflyError, match="qb_0200.dat: missing file"):
        read_butterflies(two_cells)
    assert main([str(two_cells)]) == 1


def test_empty_file_fails(two_cells):
    (two_cells / "q_0200.dat").write_text("")
    with pytest.raises(ButterflyError, match="empty file"):
        read_butterflies(two_cells)


def test_missing_column_fails(two_cells):
    path = two_cells / "qb_0250.dat"
    lines = [" ".join(line.split()[:-1]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ButterflyError, match="name different cells"):
        read_butterflies(two_cells)


def test_short_row_fails(two_cells):
    path = two_cells / "q_0250.dat"
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ButterflyError, match=r"q_0250.dat:6: 2 fields, header has 3"):
        read_butterflies(two_cells)


def test_wrong_node_column_fails(two_cells):
    garble(two_cells, "q_0250.dat", "xr0c1.qb)", "xr0c1.q)")
    with pytest.raises(ButterflyError, match="is not v\\(xarr"):
        read_butterflies(two_cells)


def test_cells_differing_between_supplies_fail(two_cells):
    for name in ("q_0300.dat", "qb_0300.dat"):
        garble(two_cells, name, "xr3c2", "xr3c3")
    with pytest.raises(ButterflyError, match="differ from the lowest supply"):
        read_butterflies(two_cells)


def test_non_numeric_value_fails(two_cells):
    path = two_cells / "q_0250.dat"
    lines = path.read_text().splitlines()
    fields = lines[10].split()
    fields[1] = "0.1O"
    lines[10] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ButterflyError, match="non-numeric"):
        read_butterflies(two_cells)
    assert main([str(two_cells)]) == 1


def test_nan_fails(two_cells):
    path = two_cells / "qb_0250.dat"
    lines = path.read_text().splitlines()
    fields = lines[10].split()
    fields[2] = "nan"
    lines[10] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ButterflyError, match="NaN"):
        read_butterflies(two_cells)


def test_too_few_points_fails(tmp_path):
    directory = write_case(tmp_path, {"xr0c0": PwlCell(0.2)}, [250, 260], points=4)
    with pytest.raises(ButterflyError, match="4 points"):
        read_butterflies(directory)


def test_non_monotonic_sweep_fails(two_cells):
    path = two_cells / "q_0250.dat"
    lines = path.read_text().splitlines()
    lines[20], lines[21] = lines[21], lines[20]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ButterflyError, match="not monotonic"):
        read_butterflies(two_cells)


def test_sweep_not_matching_supply_fails(tmp_path):
    directory = write_case(tmp_path, {"xr0c0": PwlCell(0.2)}, [250, 260])
    (directory / "q_0260.dat").rename(directory / "q_0270.dat")
    (directory / "qb_0260.dat").rename(directory / "qb_0270.dat")
    with pytest.raises(ButterflyError, match="expected 0 to 0.270 V"):
        read_butterflies(directory)


def test_single_supply_fails(tmp_path):
    directory = write_case(tmp_path, {"xr0c0": PwlCell(0.2)}, [250])
    with pytest.raises(ButterflyError, match="one supply only"):
        read_butterflies(directory)


def test_garbled_curve_fails(two_cells):
    # A response column holding the sweep itself has unity gain, which no inverter gives.
    path = two_cells / "q_0250.dat"
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[1] = row[0]
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(ButterflyError, match="faster than unity gain"):
        measure(two_cells)
