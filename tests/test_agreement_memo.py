import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("agreement", ROOT / "benches" / "agreement.py")
agreement = importlib.util.module_from_spec(spec)
spec.loader.exec_module(agreement)

CELLS = """* cells of a run
.subckt core in out vdd vss
Xa in mid vdd vss stage
Xb mid out vdd vss stage
.ends core
.subckt stage a y vdd vss
M1 y a vss vss nmos w=1u l=0.13u
.ends stage
.subckt spare a y
XC1 a y cap_cmim w=6.47u l=6.47u
.ends spare
"""

HEADER = """* typ
.lib /kit/models.lib mos_tt
.temp 27
"""


def deck_text(folder, cells=CELLS, header=HEADER, body="Xcore in out vdd 0 core\nV1 vdd 0 1.2\n.tran 1p 1n\n"):
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    return "\n".join(["* deck", f".include {folder / 'header.spice'}", f".include {folder / 'cells.spice'}",
                      body.replace("$ROOT", str(agreement.ROOT))])


@pytest.mark.parametrize("line, cell", [("Xcore a b c rx_core", "rx_core"), ("Xone a b vtdrv mult=48", "vtdrv"),
                                        ("XCnear1 a b cap_cmim w=1u l=2u", "cap_cmim")])
def test_instance_cell_is_the_last_word_before_the_parameters(line, cell):
    assert agreement.instance_cell(line) == cell


@pytest.mark.parametrize("line", ["Xa", "Xa b", "Xa w=1u", "Xa b w=1u c"])
def test_instance_without_a_cell_fails(line):
    with pytest.raises(agreement.MemoError):
        agreement.instance_cell(line)


def test_subcircuits_and_the_definitions_they_reach():
    definitions, top = agreement.subcircuits(CELLS + "Xtop in out vdd 0 core\n")
    assert sorted(definitions) == ["core", "spare", "stage"] and top == ["core"]
    assert sorted(agreement.used_definitions(definitions, top)) == ["core", "stage"]
    for broken in (".subckt a x\nR1 x 0 1\n", ".ends a\n", ".subckt a x\n.subckt b y\n.ends b\n.ends a\n"):
        with pytest.raises(agreement.MemoError):
            agreement.subcircuits(broken)


def test_digest_follows_what_the_channel_simulates(tmp_path):
    sources = ("benches/channel_post.py",)

    def digest(name, vdd=1.2, process="tt", extra=(), **texts):
        folder = tmp_path / name
        folder.mkdir()
        return agreement.channel_digest(deck_text(folder, **texts), vdd, process, sources + extra)

    key = digest("first")
    # another run folder, another title of the header and a cell that the deck does not reach: the same run
    assert digest("fault", cells=CELLS.replace("w=6.47u", "w=64.7u"), header=HEADER.replace("typ", "fault")) == key
    assert digest("again") == key
    for name, changed in (("cell", {"cells": CELLS.replace("w=1u", "w=2u")}),
                          ("models", {"header": HEADER.replace("mos_tt", "mos_ss")}),
                          ("deck", {"body": "Xcore in out vdd 0 core\nV1 vdd 0 1.08\n.tran 1p 1n\n"}),
                          ("supply", {"vdd": 1.08}), ("process", {"process": "ss"}),
                          ("source", {"extra": ("benches/agreement.py",)})):
        assert digest(name, **changed) != key, name


def test_memo_keeps_the_figures(tmp_path):
    path = tmp_path / "memos" / "run.json"
    assert agreement.read_memo(path) is None
    agreement.write_memo(path, {"vd_min_mv": 126.75, "errors": 0, "swing_mv": 306.36})
    assert agreement.read_memo(path) == {"vd_min_mv": 126.75, "errors": 0.0, "swing_mv": 306.36}
    assert list(path.parent.iterdir()) == [path]


@pytest.mark.parametrize("text", ['{"vd_min_mv": 126.7', '{}', '{"vd_min_mv": NaN}', '{"vd_min_mv": "126"}',
                                  '[126.75]'])
def test_garbled_memo_fails(tmp_path, text):
    path = tmp_path / "run.json"
    path.write_text(text)
    with pytest.raises(agreement.MemoError):
        agreement.read_memo(path)
