import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossings", ROOT / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

TABLE = """# Block benches at the crossings

### clkgen (`clkgen` bench)

| Figure | Budget | slow_cold |
|---|---|---|
| gap_ps | at least 40 | 51.2 |

### trim_caps (`trim_caps` bench)

| Figure | Budget | slow_cold |
|---|---|---|
| lsb_mv | at most 2 | 0.99 |
"""


def test_earlier_section_keeps_one_bench_whole(tmp_path):
    path = tmp_path / "crossings.md"
    path.write_text(TABLE)
    first = crossings.earlier_section("clkgen", "clkgen", path)
    assert first[0] == "### clkgen (`clkgen` bench)" and "| gap_ps | at least 40 | 51.2 |" in first
    assert not any("lsb_mv" in line for line in first)
    last = crossings.earlier_section("trim_caps", "trim_caps", path)
    assert last[-1] == "| lsb_mv | at most 2 | 0.99 |" and not any("gap_ps" in line for line in last)


def test_earlier_section_is_none_when_missing(tmp_path):
    path = tmp_path / "crossings.md"
    assert crossings.earlier_section("clkgen", "clkgen", path) is None
    path.write_text(TABLE)
    assert crossings.earlier_section("rx_mux", "rx_mux", path) is None
