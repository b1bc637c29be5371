import numpy as np
import pytest

from tests.cases import sweep_outputs as cases
from tools import sweep_devices as sweep

STEP_V = 0.02


def gate_charge_capacitance(device, gate_v, drain_v):
    """Gate capacitance (F) from the charge that a small gate step around gate_v draws through the gate
    source, with drain, source and bulk held. device is the deck line of a part between nodes d, g, s
    and b (or a capacitor on g)."""
    low, high = gate_v - STEP_V / 2, gate_v + STEP_V / 2
    deck = "\n".join([
        "gate charge", f".lib {sweep.MODELS}/cornerMOSlv.lib mos_tt", ".temp 27",
        f"vg g 0 pwl(0 {low} 100p {low} 200p {high})", f"vd d 0 {drain_v}", "vs s 0 0", "vb b 0 0", device,
        ".control", "set num_threads=1", "save vg#branch", "tran 1p 600p 0 1p",
        "wrdata gate.txt vg#branch", ".endc", ".end", ""])
    rows = np.array(sweep.parse_wrdata(sweep.run_deck(deck, ["gate.txt"])["gate.txt"], 1))
    time, current = rows[:, 0], rows[:, 1]

    # integrate the step's current, less the gate leakage before it
    charge = np.trapezoid(current - current[0], time)
    return -charge / (high - low)


def table_point(kind, length_um, vgs_v):
    rows = [row for row in sweep.read_table(sweep.TABLES / f"gmid_{kind}.csv")
            if row["l_um"] == pytest.approx(length_um) and row["vgs_v"] == pytest.approx(vgs_v)]
    assert len(rows) == 1, f"no single row at L = {length_um} um, vgs = {vgs_v} V in gmid_{kind}.csv"
    return rows[0]


# gate charge against the table

def test_gate_charge_of_a_known_capacitor():
    assert gate_charge_capacitance("c1 g 0 3.4f", 1.0, 0.6) == pytest.approx(3.4e-15, rel=0.01)
    assert gate_charge_capacitance("c1 g 0 3.4f", -1.0, -0.6) == pytest.approx(3.4e-15, rel=0.01)


@pytest.mark.parametrize("kind, length_um", [("nmos", 0.13), ("pmos", 0.35)])
def test_table_cgg_holds_the_gate_charge(kind, length_um):
    sign = 1 if kind == "nmos" else -1
    vgs_v = 1.0
    table = table_point(kind, length_um, vgs_v)["cgg_ff_per_um"]
    device = (f"XM1 d g s b sg13_lv_{kind} w={sweep.WIDTH_UM}u l={length_um}u "
              f"{sweep.junctions(sweep.WIDTH_UM)}")
    measured = gate_charge_capacitance(device, sign * vgs_v, sign * 0.6) / sweep.WIDTH_UM * 1e15
    print(f"{kind} L = {length_um} um, vgs = {vgs_v} V: table {table} fF/um, gate charge {measured:.4g} fF/um")
    assert table == pytest.approx(measured, rel=0.10)


# sweep output readers

def test_wrdata_drops_the_repeated_scale():
    assert sweep.parse_wrdata(cases.WRDATA_TWO, 2) == [[0.0, 1e-6, 2e-15], [0.02, 1.5e-6, 2.5e-15]]


@pytest.mark.parametrize("text, columns", [(cases.WRDATA_SHORT_LINE, 2), (cases.WRDATA_GARBLED, 2),
                                           (cases.WRDATA_TWO, 3), ("", 2)])
def test_wrdata_refuses_short_garbled_or_empty_output(text, columns):
    with pytest.raises(sweep.SweepError):
        sweep.parse_wrdata(text, columns)


def test_table_reads_every_column_as_a_number(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text(sweep.HEADER + cases.TABLE_TWO_ROWS)
    rows = sweep.read_table(path)
    assert [row["l_um"] for row in rows] == [0.13, 0.35]
    assert rows[1]["cgg_ff_per_um"] == pytest.approx(4.009)


@pytest.mark.parametrize("text", [cases.TABLE_TWO_ROWS, sweep.HEADER + cases.TABLE_MISSING_FIELD,
                                  sweep.HEADER + cases.TABLE_GARBLED, sweep.HEADER + cases.TABLE_COLUMNS])
def test_table_refuses_a_bad_file(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(sweep.SweepError):
        sweep.read_table(path)


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        sweep.read_table(tmp_path / "nothing.csv")
