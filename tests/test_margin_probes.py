import pytest

from scripts import margin_probes

CASE = "tests/cases/margin_top.spice"


def paths():
    return margin_probes.probes(margin_probes.read_subcircuits([CASE]), "top", "xdut")


def test_analog_devices_are_probed_through_the_hierarchy():
    assert paths() == [
        "m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt",
        "m.xdut.xamp.xm2.msky130_fd_pr__nfet_01v8_lvt",
        "m.xdut.xamp.xmt.msky130_fd_pr__nfet_01v8",
    ]


def test_switches_resistors_and_capacitors_are_left_out():
    probed = " ".join(paths())
    for name in ("xms", "xload", "xr1", "xc1"):
        assert f".{name}." not in probed


def test_control_block_tracks_the_smallest_conducting_margin():
    lines = margin_probes.control_lines(paths())
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert lines.count("if drain > 1e-07") == 3
    assert 'echo "min_margin_mv = $&worst"' in lines
    assert any("@m.xdut.xamp.xm2.msky130_fd_pr__nfet_01v8_lvt$kvdsat" in line for line in lines)


def test_unknown_subcircuit_and_empty_hierarchy_fail(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt top a b\nxinner a b missing_cell\n.ends\n")
    with pytest.raises(ValueError):
        margin_probes.probes(margin_probes.read_subcircuits([broken]), "top", "xdut")
    with pytest.raises(ValueError):
        margin_probes.probes(margin_probes.read_subcircuits([CASE]), "absent", "xdut")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt top a b\nXR1 a b b sky130_fd_pr__res_high_po W=1 L=1\n.ends\n")
    with pytest.raises(ValueError):
        margin_probes.main(["top", "xdut", str(tmp_path / "out.inc"), str(empty)])
