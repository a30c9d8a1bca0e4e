from pathlib import Path

import numpy as np
import pytest

from scripts import sweep

CASES = Path(__file__).resolve().parent / "cases"

# the offset case: 2, 3 and 2 valid cycles at -25, 0 and 25 mT, zero raw offset
OFFSET_FIELDS = [-25.0, 0.0, 25.0]
OFFSET_CYCLES = [2, 3, 2]
GAIN = 7.9e-3  # V/mT
RESIDUAL_UT = 20.0


def cycles_of(name):
    return sweep.spin_cycles(sweep.read_samples(CASES / name))


def bowed(fields, gain, bow):
    fields = np.asarray(fields)
    return gain * fields + bow * fields**2


# DEMODULATION

def test_outputs_leave_out_settling_and_spin_offset():
    outputs = sweep.point_outputs(cycles_of("sweep_offset.txt"), OFFSET_CYCLES)
    expected = GAIN * (np.array(OFFSET_FIELDS) + RESIDUAL_UT * 1e-3)
    assert outputs == pytest.approx(expected, abs=1e-9)


def test_known_offset_recovered():
    outputs = sweep.point_outputs(cycles_of("sweep_offset.txt"), OFFSET_CYCLES)
    figures, _ = sweep.sweep_figures([0.0] * 3, OFFSET_FIELDS, outputs)
    assert figures["offset_ut_raw_0"] == pytest.approx(RESIDUAL_UT, abs=0.05)
    assert figures["gain_mv_per_mt"] == pytest.approx(GAIN * 1e3, rel=1e-4)


def test_acquisition_cycle_is_skipped():
    cycles = cycles_of("sweep_offset.txt")
    assert len(cycles) == 1 + sum(OFFSET_CYCLES)
    assert all(mean is None for mean in cycles[0]["means"])


def test_swapped_phase_order_fails():
    with pytest.raises(sweep.SweepError, match="phases 1, 3, expected 1, 2, 3, 4"):
        cycles_of("sweep_swapped.txt")


def test_truncated_file_fails():
    with pytest.raises(sweep.SweepError, match="truncated, no end line"):
        sweep.read_samples(CASES / "sweep_truncated.txt")


def test_cycle_cut_short_fails():
    columns = sweep.read_samples(CASES / "sweep_offset.txt")
    last_phase_three = np.flatnonzero(columns["phase"] == 3)[-1]
    cut = {name: values[: last_phase_three - 5] for name, values in columns.items()}
    with pytest.raises(sweep.SweepError, match="stops in phase 3"):
        sweep.spin_cycles(cut)


def test_partial_last_line_fails():
    with pytest.raises(sweep.SweepError, match="partial last line"):
        sweep.read_samples(CASES / "sweep_partial.txt")


def test_garbled_line_fails():
    with pytest.raises(sweep.SweepError, match=r"sweep_garbled.txt:\d+: garbled line"):
        sweep.read_samples(CASES / "sweep_garbled.txt")


def test_missing_file_fails():
    with pytest.raises(sweep.SweepError, match="samples"):
        sweep.read_samples(CASES / "sweep_missing.txt")


def test_cycle_without_valid_samples_fails():
    columns = sweep.read_samples(CASES / "sweep_offset.txt")
    second = np.flatnonzero(columns["point"] == 1)
    columns["valid"][second[len(second) // 2]:second[-1] + 1] = 0
    with pytest.raises(sweep.SweepError, match="no valid samples"):
        sweep.point_outputs(sweep.spin_cycles(columns), OFFSET_CYCLES)


def test_wrong_cycle_count_fails():
    with pytest.raises(sweep.SweepError, match="point 1: 3 valid cycles, expected 2"):
        sweep.point_outputs(cycles_of("sweep_offset.txt"), [2, 2, 2])


# FIGURES

def test_nonlinearity_of_known_bow():
    fields = sweep.field_list(-25.0, 25.0, 12.5)
    gain, bow = 7.9e-3, 2e-7
    figures, _ = sweep.sweep_figures([0.0] * 5, fields, bowed(fields, gain, bow))
    # the line of a symmetric bow sits at the mean of field squared, 312.5 mT2 here
    assert figures["nonlinearity_pct"] == pytest.approx(312.5 * bow / (25 * gain) * 100, rel=1e-6)
    assert figures["gain_mv_per_mt"] == pytest.approx(7.9, rel=1e-9)


def test_nonlinearity_worst_in_both_orders():
    fields = sweep.field_list(-25.0, 25.0, 12.5)
    small, large = bowed(fields, 7.9e-3, 1e-7), bowed(fields, 7.9e-3, -4e-7)
    expected = 312.5 * 4e-7 / (25 * 7.9e-3) * 100
    for first, second in ((small, large), (large, small)):
        figures, _ = sweep.sweep_figures([-10.0] * 5 + [0.0] * 5, fields * 2, np.concatenate((first, second)))
        assert figures["nonlinearity_pct"] == pytest.approx(expected, rel=1e-6)


def test_offset_per_raw_offset_keeps_sign():
    fields = sweep.field_list(-25.0, 25.0, 12.5)
    line = bowed(fields, 7.9e-3, 0.0)
    outputs = np.concatenate((line - 7.9e-6 * 3, line, line + 7.9e-6 * 5))
    figures, _ = sweep.sweep_figures([-10.0] * 5 + [0.0] * 5 + [10.0] * 5, fields * 3, outputs)
    assert figures["offset_ut_raw_m10"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["offset_ut_raw_0"] == pytest.approx(0.0, abs=1e-6)
    assert figures["offset_ut_raw_p10"] == pytest.approx(5.0, abs=1e-6)


def test_falling_output_fails():
    fields = sweep.field_list(-25.0, 25.0, 12.5)
    with pytest.raises(sweep.SweepError, match="does not rise with field"):
        sweep.sweep_figures([0.0] * 5, fields, bowed(fields, -7.9e-3, 0.0))


def test_offset_tags():
    assert [sweep.offset_tag(value) for value in (-10.0, -5.0, 0.0, 2.5, 10.0)] == ["m10", "m5", "0", "p2_5", "p10"]


# PLATE DECK

def test_plate_deck_outside_signoff():
    deck = sweep.plate_deck([-10.0, 0.0], [-25.0, 0.0, 25.0])
    assert ".temp 27" in deck.splitlines()
    assert "osdi" not in deck
    # phase 2: hi t2, lo t4, read + t3, read - t1
    assert "n2 m2 h2 p2 l2 0 bz quad" in deck.splitlines()
    assert deck.count("dc vbz -0.025 0.025 0.025") == 2


def test_plate_deck_takes_signoff_header():
    deck = sweep.plate_deck([0.0], [-25.0, 0.0, 25.0], header="/run/header.spice")
    assert ".include /run/header.spice" in deck.splitlines()
    assert ".temp" not in deck
    assert "osdi" not in deck


def test_plate_fields_checked(tmp_path):
    path = tmp_path / "plate_0.dat"
    path.write_text("v-sweep v(bz) isc1 isc2 isc3 isc4\n" + "\n".join(
        f"{field:.6e} {field:.6e} 1e-6 1e-6 1e-6 1e-6" for field in (-0.025, 0.0, 0.02)) + "\n")
    with pytest.raises(sweep.SweepError, match="swept fields differ"):
        sweep.read_plate(path, [-25.0, 0.0, 25.0])
