import math
from pathlib import Path

import numpy as np
import pytest

from scripts import model_bench as bench

CASES = Path(__file__).resolve().parent / "cases"


def values(name):
    return bench.printed_values((CASES / name).read_text(), name)


# SIMULATOR OUTPUT

def test_printed_values_keep_numbers_and_mark_repeats():
    text = "a = 1.5e-06\nnoise line\nb = 2\nb = 3\nc = nan\nd = 1,0\ncrossing  =  4.0e+00\n"
    found = bench.printed_values(text)
    assert found["a"] == 1.5e-6
    assert found["crossing"] == 4.0
    for name in ("b", "c", "d"):
        with pytest.raises(bench.BenchError):
            bench.need(found, name)
    with pytest.raises(bench.BenchError):
        bench.need(found, "missing")


def test_plate_sweep_reads_and_rejects_garbled_files(tmp_path):
    fields, currents = bench.read_plate_sweep(CASES / "model_plate.dat")
    assert fields[0] == pytest.approx(-25e-3) and fields[-1] == pytest.approx(25e-3)
    assert currents.shape == (11, 4)

    lines = (CASES / "model_plate.dat").read_text().splitlines()
    short = tmp_path / "short.dat"
    short.write_text("\n".join(lines[:4] + [lines[4].rsplit(" ", 1)[0]]) + "\n")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines[:3] + [lines[3].replace("e-0", "x-0")]) + "\n")
    headless = tmp_path / "headless.dat"
    headless.write_text("\n".join(lines[1:]) + "\n")
    backwards = tmp_path / "backwards.dat"
    backwards.write_text("\n".join([lines[0]] + lines[1:][::-1]) + "\n")
    for path in (short, garbled, headless, backwards):
        with pytest.raises(bench.BenchError):
            bench.read_plate_sweep(path)
    with pytest.raises(OSError):
        bench.read_plate_sweep(tmp_path / "absent.dat")


# PARAMETERS

def test_feedback_resistances_each_side_and_range():
    result = bench.feedback_resistances(values("model_rfb.log"))
    assert result["rfb_p_r25"] == pytest.approx(25e3)
    assert result["rfb_n_r25"] == pytest.approx(20e3)
    assert result["rfb_p_r5"] == pytest.approx(125e3)
    assert result["rfb_n_r5"] == pytest.approx(100e3)


def test_feedback_resistances_fail_on_swapped_or_missing_currents():
    found = values("model_rfb.log")
    swapped = dict(found, rfb_up_ip_1=found["rfb_down_ip_1"], rfb_down_ip_1=found["rfb_up_ip_1"])
    with pytest.raises(bench.BenchError):
        bench.feedback_resistances(swapped)
    missing = {name: value for name, value in found.items() if name != "rfb_down_in_0"}
    with pytest.raises(bench.BenchError):
        bench.feedback_resistances(missing)


def test_plate_figures_known_answer():
    fields, currents = bench.read_plate_sweep(CASES / "model_plate.dat")
    sensitivity, offset, rs = bench.plate_figures(fields, currents, values("model_plate.log"))
    assert sensitivity == pytest.approx([160e-6, 160e-6, 150e-6, 160e-6])
    assert offset == pytest.approx([1.6e-6, -1.6e-6, 1.6e-6, -1.6e-6])
    assert rs == pytest.approx(320.0)


def test_plate_figures_fail_on_a_reversed_phase():
    fields, currents = bench.read_plate_sweep(CASES / "model_plate.dat")
    reversed_phase = currents.copy()
    reversed_phase[:, 1] = -reversed_phase[:, 1]
    with pytest.raises(bench.BenchError):
        bench.plate_figures(fields, reversed_phase, values("model_plate.log"))


def test_core_figures_known_answer():
    result = bench.core_figures(values("model_core.log"), 300.0)
    assert result["zin_r25"] == pytest.approx(0.1 * 300 / 299.9)
    assert result["zin_r5"] == pytest.approx(0.3 * 300 / 299.7)
    assert result["fc_r25"] == pytest.approx(3e6)
    assert result["fc_r5"] == pytest.approx(6e5)
    assert result["out_gain"] == pytest.approx(0.99)


def test_core_figures_fail_on_a_chopper_that_does_not_invert():
    found = values("model_core.log")
    found["out_011"] = -found["out_011"]
    with pytest.raises(bench.BenchError):
        bench.core_figures(found, 300.0)


def test_servo_figures_known_answer():
    found = values("model_servo.log")
    result = bench.servo_figures(found)
    assert result["servo_rate_slow"] == pytest.approx(2 * math.pi * 0.6 / 250e3)
    assert result["servo_rate_fast"] == pytest.approx(2 * math.pi * 2000 / 250e3)
    assert result["servo_span"] == pytest.approx(12e-6)

    other = dict(found, span_pos=found["span_neg"], span_neg=found["span_pos"])
    assert bench.servo_figures(other)["servo_span"] == pytest.approx(12e-6)
    with pytest.raises(bench.BenchError):
        bench.servo_figures(dict(found, span_points=60.0))


def test_noise_figures_scale_by_the_mean_sensitivity():
    result = bench.noise_figures({"floor_1": 80e-9, "floor_0": 100e-9}, np.array([150e-6, 170e-6]))
    assert result["noise_in_r25"] == pytest.approx(80e-9 * 160e-6)
    assert result["noise_in_r5"] == pytest.approx(100e-9 * 160e-6)


def test_parameter_file_round_trip(tmp_path):
    parameters = {name: float(index + 1) for index, (name, _) in enumerate(bench.PARAMETERS)}
    path = tmp_path / "params.txt"
    bench.write_parameters(path, parameters, "tt")
    lines = [line.split("#")[0].split() for line in path.read_text().splitlines()]
    written = {fields[0]: float(fields[1]) for fields in lines if fields}
    assert written == parameters


# AGREEMENT

def test_agreement_known_answer_and_worst_in_both_orders():
    transistor = {"r25": 8e-3, "r5": 40e-3}
    assert bench.agreement_pct({"r25": 8.08e-3, "r5": 40e-3}, transistor) == pytest.approx(1.0)
    assert bench.agreement_pct({"r25": 8.08e-3, "r5": 39.2e-3}, transistor) == pytest.approx(2.0)
    assert bench.agreement_pct({"r25": 7.84e-3, "r5": 40.4e-3}, transistor) == pytest.approx(2.0)


def test_agreement_catches_a_factor_of_two_and_a_sign():
    transistor = {"r25": 8e-3, "r5": 40e-3}
    assert bench.agreement_pct({"r25": 4e-3, "r5": 40e-3}, transistor) == pytest.approx(50.0)
    assert bench.agreement_pct({"r25": 8e-3, "r5": -40e-3}, transistor) == pytest.approx(200.0)


def test_agreement_fails_on_missing_or_zero_figures():
    with pytest.raises(bench.BenchError):
        bench.agreement_pct({"r25": 8e-3}, {"r25": 8e-3, "r5": 40e-3})
    with pytest.raises(bench.BenchError):
        bench.agreement_pct({"r25": 8e-3, "r5": 40e-3}, {"r25": 0.0, "r5": 40e-3})


def test_gain_errors_against_twice_the_nominal_feedback():
    errors = bench.gain_errors({"r25": 7.9e-3 * 0.97, "r5": 39.5e-3 * 1.01}, 158e-9)
    assert errors["r25"] == pytest.approx(3.0)
    assert errors["r5"] == pytest.approx(1.0)


def test_run_without_a_signoff_folder_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["run"]) == 1


