import numpy as np
import pytest

from scripts import start

STEP = 50e-9
VDD = 1.62
CYCLE = 100e-6
FIRST = 1.2e-6
NOMINAL = 2 * 125e3 * 158e-9  # 5 mT range, V per mT


def waveforms(first_valid=3, settled=2, offset_ut=4.0, zero_cycle=None, field_mt=5.0):
    """A start whose cycle `settled` (0-based) is the first with both outputs in range and whose
    valid windows begin in cycle `first_valid`, with the field at zero from the discarded cycle on."""
    time = np.arange(0, FIRST + (first_valid + 2) * CYCLE + 1e-6, STEP)
    into = time - FIRST
    cycle = np.floor(into / CYCLE)
    phase_time = np.mod(into, 25e-6)
    zero_cycle = first_valid - 1 if zero_cycle is None else zero_cycle
    bz = np.where(into >= zero_cycle * CYCLE + 50e-9, 0.0, field_mt) * 1e-3
    vd = (bz * 1e3 + offset_ut * 1e-3) * NOMINAL
    rail = cycle < settled
    aop = np.where(rail, 1.55, 0.8 + vd / 2)
    aon = np.where(rail, 0.05, 0.8 - vd / 2)
    valid = np.where((cycle >= first_valid) & (phase_time >= 12.5e-6) & (into >= 0), VDD, 0.0)
    hi1 = np.where((into >= 0) & (np.mod(into, CYCLE) >= 90e-9) & (np.mod(into, CYCLE) < 25e-6), VDD, 0.0)
    reset = np.where(time >= 0.95e-6, VDD, 0.0)
    return {"time": time, "vd": vd, "aop": aop, "aon": aon, "valid": valid, "hi1": hi1, "reset": reset,
            "bz": bz, "isc": np.full_like(time, 158e-9)}


def test_known_start():
    figures = start.start_figures(waveforms(), "r5")
    assert figures["first_valid_cycle_r5"] == 4
    assert figures["settled_cycle_r5"] == 3
    assert figures["valid_us_r5"] == pytest.approx(0.25 + 300 + 12.5, abs=0.1)
    assert figures["offset_ut_r5"] == pytest.approx(4.0, abs=0.05)
    assert figures["amplifier_error_mv_r5"] == pytest.approx(4e-3 * NOMINAL * 1e3, rel=0.01)


def test_offset_sign_and_scale():
    assert start.start_figures(waveforms(offset_ut=-8.0), "r5")["offset_ut_r5"] == pytest.approx(-8.0, abs=0.05)
    # the 25 mT range has a fifth of the transimpedance, so the same output is five times the field
    assert start.start_figures(waveforms(offset_ut=10.0), "r25")["offset_ut_r25"] == pytest.approx(50.0, abs=0.2)


def test_never_settled_prints_minus_one():
    assert start.start_figures(waveforms(settled=9), "r5")["settled_cycle_r5"] == -1


def test_field_left_on_in_the_measured_cycles_fails():
    with pytest.raises(ValueError, match="not zero"):
        start.start_figures(waveforms(zero_cycle=3.5), "r5")
    with pytest.raises(ValueError, match="not applied"):
        start.start_figures(waveforms(field_mt=0.0), "r5")


def test_truncated_run_and_missing_valid_fail():
    columns = waveforms()
    cut = {name: values[: len(values) - 40000] for name, values in columns.items()}
    with pytest.raises(ValueError):
        start.start_figures(cut, "r5")
    columns["valid"] = np.zeros_like(columns["valid"])
    with pytest.raises(ValueError, match="never"):
        start.start_figures(columns, "r5")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "start_r5.dat"
    path.write_text("0 1 0 x\n")
    with pytest.raises(ValueError):
        start.main([str(path), str(path)])
