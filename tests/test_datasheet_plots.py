import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "tools" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_values_are_read_by_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\neye_margin,typ sample 1,61.5,mV,schematic\n"
                    "eye_margin,slow_hot sample 2,40.25,mV,schematic\n")
    rows = plots.read_values(path)
    assert rows["eye_margin"] == [("typ sample 1", 61.5), ("slow_hot sample 2", 40.25)]
    assert plots.corner_of("slow_hot sample 2") == "slow_hot"
    assert plots.condition("typ temp=-40 vdd=1.08 sample 3") == "1.08 V, -40 C"


def test_garbled_or_missing_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\neye_margin,typ sample 1,lots,mV,schematic\n")
    with pytest.raises(SystemExit):
        plots.read_values(path)
    with pytest.raises(SystemExit):
        plots.read_values(tmp_path / "none.csv")


def test_block_power_needs_every_block(tmp_path):
    folder = tmp_path / "spec" / "channel" / "typ"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("driver_uw = 100\nclkgen_uw = 150\ncore_uw = 50\nmux_uw = 10\nregister_uw = 30\n"
                                     "ref_power_uw = 1200\n")
    assert plots.block_power(tmp_path, "typ")["clkgen_uw"] == 150
    (folder / "post.log").write_text("driver_uw = 100\nclkgen_uw = 150\n")
    with pytest.raises(SystemExit):
        plots.block_power(tmp_path, "typ")
