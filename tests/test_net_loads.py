import pytest

from linkchan import net_loads

EXTRACTED = """* two nets and a coupling
.subckt top a b vss
X0 a g vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=1.4u w=0.3u l=0.13u
Cw0 a vss 2e-15
Cw1 a b 0.5f
Cw2 b vss 1.5e-15
.ends top
"""

HIERARCHY = """.subckt top in out vdd vss
Xinv in mid vdd vss inv
Xload mid out vss cap_cmim w=6.47u l=6.47u
.ends top
.subckt inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP y a vdd
+ vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends inv
"""

DIODE = """.subckt top bias vdd
XMD bias bias vdd vdd sg13_lv_pmos w=0.4u l=0.25u as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends top
"""


def test_wiring_counts_a_coupling_on_both_nets():
    totals = net_loads.wiring(EXTRACTED)
    assert totals["a"] == pytest.approx(2.5e-15)
    assert totals["b"] == pytest.approx(2.0e-15)
    assert totals["vss"] == pytest.approx(3.5e-15)


def test_wiring_refuses_a_capacitor_without_value():
    with pytest.raises(net_loads.NetlistError):
        net_loads.wiring("C1 a b\n")


def test_value_reads_suffixes_and_refuses_garbage():
    assert net_loads.value("0.34p") == pytest.approx(0.34e-12)
    assert net_loads.value("1.28u") == pytest.approx(1.28e-6)
    assert net_loads.value("2e-15") == pytest.approx(2e-15)
    with pytest.raises(net_loads.NetlistError):
        net_loads.value("p0.3")


def test_flatten_names_inner_nets_as_the_extraction_does():
    devices = net_loads.flatten(net_loads.subcircuits(HIERARCHY), "top")
    names = {device.name: device for device in devices}
    assert set(names) == {"xinv_xmn", "xinv_xmp", "xload"}
    assert names["xinv_xmn"].terminals == ["mid", "in", "vss", "vss"]
    assert names["xinv_xmp"].path == ("xinv", "xmp")
    assert names["xload"].model == "cap_cmim"


def test_flatten_refuses_a_missing_top():
    with pytest.raises(net_loads.NetlistError):
        net_loads.flatten(net_loads.subcircuits(HIERARCHY), "nothing")


def test_junctions_sum_drains_and_sources_on_the_net():
    devices = net_loads.flatten(net_loads.subcircuits(HIERARCHY), "top")
    area, perimeter = net_loads.junctions(devices, "mid")
    assert area == pytest.approx(0.306e-12)
    assert perimeter == pytest.approx(3.16e-6)
    assert net_loads.junctions(devices, "in") == (0.0, 0.0)


def test_device_capacitance_sums_the_terminal_of_each_device():
    devices = net_loads.flatten(net_loads.subcircuits(HIERARCHY), "top")
    readings = {"xinv_xmn": {"cgg": 1e-15, "cgdol": 0.1e-15, "cgsol": 0.2e-15, "cdd": 0.3e-15,
                             "cjd": 0.4e-15, "css": 9e-15, "cjs": 9e-15},
                "xinv_xmp": {"cgg": 2e-15, "cgdol": 0.2e-15, "cgsol": 0.4e-15, "cdd": 0.6e-15,
                             "cjd": 0.8e-15, "css": 9e-15, "cjs": 9e-15},
                "xload": {"c": 64e-15}}
    gate = net_loads.device_capacitance(net_loads.device_terms(devices, "in"), readings)
    assert gate == pytest.approx(3.9e-15)
    drain = net_loads.device_capacitance(net_loads.device_terms(devices, "mid"), readings)
    assert drain == pytest.approx(0.8e-15 + 1.6e-15 + 64e-15)


def test_device_capacitance_refuses_a_device_without_operating_point():
    devices = net_loads.flatten(net_loads.subcircuits(HIERARCHY), "top")
    with pytest.raises(net_loads.NetlistError):
        net_loads.device_capacitance(net_loads.device_terms(devices, "in"), {"xinv_xmn": {"cgg": 1e-15}})


def test_device_capacitance_refuses_a_gate_tied_to_its_drain():
    devices = net_loads.flatten(net_loads.subcircuits(DIODE), "top")
    readings = {"xmd": {"cgg": 1e-15, "cgdol": 0.1e-15, "cgsol": 0.2e-15, "cdd": 0.3e-15, "cjd": 0.4e-15}}
    with pytest.raises(net_loads.NetlistError):
        net_loads.device_capacitance(net_loads.device_terms(devices, "bias"), readings)


def test_lines_join_continuations_and_drop_comments():
    lines = net_loads.lines("* title\nXcore a b\n+ c core ; the core\n\nR1 a 0 1k\n")
    assert lines == ["Xcore a b c core", "R1 a 0 1k"]
    with pytest.raises(net_loads.NetlistError):
        net_loads.lines("+ a b\n")
