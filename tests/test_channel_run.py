import pytest

from scripts import channel_run

NETLIST = """* cells
.subckt preamp vdd vss ib vcm inp inn aop aon cmo cmc chop outp outn
X0 bp ib vss vss sky130_fd_pr__nfet_01v8 l=1 w=2
X7 x2 inn tail vss sky130_fd_pr__nfet_01v8_lvt l=2 w=4000
X3 x1 inp tail vss sky130_fd_pr__nfet_01v8_lvt l=2 w=4000
.ends
.subckt spin_matrix a inp b
X9 a inp b vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10
.ends
"""


def test_compose_puts_header_cells_and_parameters_after_the_title():
    deck = "Title line\n.include x.inc\n.control\ntran 1n 1u\n.endc\n.end\n"
    text = channel_run.compose(deck, "/h.spice", "/c.spice", {"wide": 1, "vos": 0.001}, {"input_device": "x3"})
    lines = text.splitlines()
    assert lines[:5] == ["Title line", ".include /h.spice", ".include /c.spice", ".param wide=1", ".param vos=0.001"]
    assert lines[lines.index(".control") + 1] == "set input_device = x3"


def test_compose_needs_a_title_and_a_control_block_for_variables():
    with pytest.raises(channel_run.RunError):
        channel_run.compose("* no title\n.end\n", "h", "c", {})
    with pytest.raises(channel_run.RunError):
        channel_run.compose("Title\n.end\n", "h", "c", {}, {"input_device": "x1"})


def test_input_device_is_the_preamp_device_on_inp():
    assert channel_run.input_device(NETLIST) == "x3"
    with pytest.raises(channel_run.RunError):
        channel_run.input_device(NETLIST.replace("X3 x1 inp", "X3 x1 inq"))


def test_log_check_passes_small_reversals_and_reports_the_largest():
    log = ("Error: time reversal (2.505e-05->2.50482974e-05) in Icarus Shim VPI!\n"
           "Error: time reversal (7.505e-05->7.5046e-05) in Icarus Shim VPI!\n")
    assert channel_run.check_log(log) == pytest.approx(4.0e-9, rel=1e-6)


def test_log_check_fails_large_reversals_errors_and_port_mismatch():
    with pytest.raises(channel_run.RunError):
        channel_run.check_log("Error: time reversal (2.505e-05->2.502e-05) in Icarus Shim VPI!\n")
    with pytest.raises(channel_run.RunError):
        channel_run.check_log("Error: unknown subckt: preamp\n")
    with pytest.raises(channel_run.RunError):
        channel_run.check_log("Instance: aseq Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.\n")
    with pytest.raises(channel_run.RunError):
        channel_run.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-05\n")


def test_sample_is_read_from_the_header():
    assert channel_run.is_sample(".param MC_MM_SWITCH=1\n.option seed=7\n")
    assert not channel_run.is_sample("* tt\n.param MC_MM_SWITCH=0\n")
    with pytest.raises(channel_run.RunError):
        channel_run.is_sample("* tt\n.temp 27\n")
