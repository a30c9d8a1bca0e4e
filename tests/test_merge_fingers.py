import pytest

from scripts import merge_fingers

CASE = "tests/cases/extracted_fingers.spice"


def merged():
    lines = open(CASE).read().splitlines()
    return [line for line in merge_fingers.merge(lines) if line.startswith("X")]


def test_parallel_fingers_join_with_summed_width_and_junctions():
    first, second = merged()
    assert first.startswith("X0 a g b vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ")
    # X1 is drawn b to a, so its drain junction joins the group's source and the other way round
    assert "ad=508 " in first and "as=11 " in first
    assert "pd=12 " in first and "ps=14" in first
    assert second.startswith("X3 a g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ")


def test_capacitors_and_subcircuit_lines_are_kept():
    lines = merge_fingers.merge(open(CASE).read().splitlines())
    assert "C0 a vss 1.5f" in lines
    assert lines[-1] == ".ends"


def test_unknown_parameter_and_bad_number_fail(tmp_path):
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=1 mult=2"])
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=x1"])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(ValueError):
        merge_fingers.main([str(empty), str(tmp_path / "out.spice")])
