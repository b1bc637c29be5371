import pytest

from linkchan import layout_rules
from tests.cases import rule_layouts
from tools import layout_rules as command


def rules_broken(path):
    findings, _ = layout_rules.check(layout_rules.Layout(path))
    return sorted({finding.rule for finding in findings})


def test_tie_within_reach_passes(tmp_path):
    assert rules_broken(rule_layouts.latchup(tmp_path / "near.gds", 17.5)) == []


def test_tie_out_of_reach_fails(tmp_path):
    path = rule_layouts.latchup(tmp_path / "far.gds", 18.5)
    findings, _ = layout_rules.check(layout_rules.Layout(path))
    assert [finding.rule for finding in findings] == ["LU.b"]
    # only the far end of the N+ area lies out of reach
    (x0, _), (x1, _) = findings[0].box
    assert x0 == pytest.approx(0.0, abs=0.01) and x1 == pytest.approx(0.5, abs=0.01)


def test_tie_without_contact_does_not_count(tmp_path):
    assert rules_broken(rule_layouts.latchup(tmp_path / "open.gds", 5, contact=False)) == ["LU.b"]


def test_nplus_in_well_needs_no_tie(tmp_path):
    assert rules_broken(rule_layouts.latchup(tmp_path / "well.gds", 40, in_well=True)) == []


@pytest.mark.parametrize("vertical", [False, True])
@pytest.mark.parametrize("mirrored", [False, True])
def test_metal1_wide_spacing(tmp_path, vertical, mirrored):
    def broken(space, width=0.5, run=2.0):
        path = rule_layouts.parallel_lines(tmp_path / "m1.gds", 1, width, space, run, vertical=vertical, mirrored=mirrored)
        return rules_broken(path)

    assert broken(0.23) == []
    assert broken(0.20) == ["M1.e"]
    assert broken(0.20, run=0.9) == []
    assert broken(0.20, width=0.3) == []


def test_metal2_to_5_wide_spacing(tmp_path):
    for metal in (2, 3, 4, 5):
        def broken(space, width=0.5, run=2.0):
            return rules_broken(rule_layouts.parallel_lines(tmp_path / f"m{metal}.gds", metal, width, space, run))

        assert broken(0.25) == []
        assert broken(0.22) == [f"M{metal}.e"]
        assert broken(0.22, width=0.39) == []


def test_very_wide_metal_spacing(tmp_path):
    def broken(space, run=12.0):
        return rules_broken(rule_layouts.parallel_lines(tmp_path / "m3.gds", 3, 12.0, space, run))

    assert broken(0.65) == []
    assert broken(0.5) == ["M3.f"]
    assert broken(0.5, run=9.0) == []


def test_topmetal2_wide_spacing(tmp_path):
    def broken(space, run=60.0, width=6.0):
        return rules_broken(rule_layouts.parallel_lines(tmp_path / "tm2.gds", "top2", width, space, run, other=2.0))

    assert broken(5.5) == []
    assert broken(4.0) == ["TM2.bR"]
    assert broken(4.0, run=45.0) == []
    assert broken(4.0, width=5.0) == []


def test_missing_layout_fails(tmp_path, capsys):
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.Layout(tmp_path / "absent.gds")
    assert command.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream")
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.Layout(path)
    assert command.main([str(path)]) == 2


def test_command_exit_codes(tmp_path):
    assert command.main([str(rule_layouts.latchup(tmp_path / "near.gds", 10))]) == 0
    assert command.main([str(rule_layouts.latchup(tmp_path / "far.gds", 30))]) == 1
