import numpy as np
import pytest

from scripts import demod

STEP = 50e-9


def write(path, columns, names):
    time = columns["time"]
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write(" ".join(f"{t:.9e} {columns[name][index]:.9e}" for name in names) + "\n")
    return path


# phase boundaries of the benches: the first measured cycle starts after the gap at OFFSET_CYCLE
SHIFT = demod.PHASE - demod.OFFSET_CYCLE % demod.PHASE


def phase_steps(time, levels, tau=0.5e-6):
    """Each phase settles exponentially from the previous level to its own. Level 0 is the part
    of a phase before the first boundary."""
    values = np.zeros_like(time)
    previous = levels[0]
    for k, level in enumerate(levels):
        start = k * demod.PHASE - SHIFT
        inside = (time >= start) & (time < start + demod.PHASE + STEP / 2)
        values[inside] = level + (previous - level) * np.exp(-(time[inside] - start) / tau)
        previous = level
    return values


def offset_run(residual_v, amplifier_offset_v=0.05, swing=0.1, isc=158e-9):
    """Demodulated zero-field output of one range: a steady amplifier offset chopped to +-, plus a residual."""
    time = np.arange(0, 200e-6 + STEP / 2, STEP)
    signs = [1, -1] * 5
    vd = phase_steps(time, [residual_v + s * amplifier_offset_v for s in signs])
    chopped = 0.8 + swing * np.sign(np.sin(2 * np.pi * time / demod.CYCLE * 2) + 1e-12)
    return {"time": time, "vd": vd, "aop": chopped, "aon": 1.6 - chopped, "isc": np.full_like(time, isc)}


def figures(tmp_path, bench, r25, r5, r25_neg=None, r5_neg=None):
    """Offset runs repeat the +10 mT waveforms for -10 mT unless given."""
    names = demod.OFFSET_COLUMNS if bench == "offset" else demod.SPIN_COLUMNS
    if bench == "spin":
        given = {"r25": r25, "r5": r5}
    else:
        given = {("r25", "pos"): r25, ("r5", "pos"): r5,
                 ("r25", "neg"): r25 if r25_neg is None else r25_neg,
                 ("r5", "neg"): r5 if r5_neg is None else r5_neg}
    runs = {}
    for key, columns in given.items():
        name = "_".join(key) if isinstance(key, tuple) else key
        runs[key] = demod.read_wrdata(write(tmp_path / f"{bench}_{name}.dat", columns, names), names)
    return demod.offset_figures(runs) if bench == "offset" else demod.spin_figures(runs)


def test_offset_known_answer(tmp_path):
    isc = 158e-9
    volts = 7e-3 * 2 * demod.RFB["r25"] * isc  # 7 uT in the 25 mT range
    result = figures(tmp_path, "offset", offset_run(volts, isc=isc), offset_run(volts, isc=isc))
    assert result["offset_ut_r25"] == pytest.approx(7.0, rel=0.02)
    # the same volts are five times fewer uT in the 5 mT range
    assert result["offset_ut_r5"] == pytest.approx(7.0 / 5, rel=0.02)
    assert result["offset_abs_ut_r25"] == pytest.approx(7.0, rel=0.02)


def test_offset_sign_is_kept(tmp_path):
    isc = 158e-9
    volts = -3e-3 * 2 * demod.RFB["r25"] * isc
    result = figures(tmp_path, "offset", offset_run(volts, isc=isc), offset_run(0.0, isc=isc))
    assert result["offset_ut_r25"] == pytest.approx(-3.0, rel=0.02)
    assert result["offset_abs_ut_r25"] == pytest.approx(3.0, rel=0.02)
    assert abs(result["offset_ut_r5"]) < 1e-3


def test_offset_worse_sign_in_both_orders(tmp_path):
    isc = 158e-9
    small = offset_run(1e-3 * 2 * demod.RFB["r25"] * isc, isc=isc)
    large = offset_run(-6e-3 * 2 * demod.RFB["r25"] * isc, isc=isc)
    quiet = offset_run(0.0, isc=isc)
    for positive, negative in ((small, large), (large, small)):
        result = figures(tmp_path, "offset", positive, quiet, negative, quiet)
        assert result["offset_abs_ut_r25"] == pytest.approx(6.0, rel=0.02)
        signed = result[f"offset_ut_r25_{demod.SAMPLE_SIGN}"]
        assert result["offset_ut_r25"] == signed
        assert result["offset_ut_r25_pos"] == pytest.approx(1.0 if positive is small else -6.0, rel=0.02)


def test_offset_fails_when_outputs_leave_their_range(tmp_path):
    result = figures(tmp_path, "offset", offset_run(0.0), offset_run(0.0, swing=0.55))
    assert result["offset_abs_ut_r5"] == demod.FAILED
    assert result["out_max_v_r5_pos"] == pytest.approx(1.35)
    assert result["offset_abs_ut_r25"] < 1e-3


def spin_run(gain_v_per_mt, full_scale_mt=25, isc=158e-9, early_error=0.0, supply_ma=5.0, tau=0.5e-6):
    """Demodulated output of one range, full scale up to the negative cycle and the other sign in it."""
    first, negative = demod.SPIN_CYCLES["pos"], demod.SPIN_CYCLES["neg"]
    time = np.arange(0, negative + demod.CYCLE + STEP / 2, STEP)
    phases = int(round((negative + demod.CYCLE + SHIFT) / demod.PHASE))
    levels = [(full_scale_mt if k * demod.PHASE - SHIFT < negative else -full_scale_mt) * gain_v_per_mt
              for k in range(phases)]
    vd = phase_steps(time, levels, tau)
    if early_error:
        # an error that decays just after the start of the valid window in phase 3 of the first cycle
        start = first + 2 * demod.PHASE
        late = (time >= start) & (time < start + demod.SETTLED + 1e-6)
        third = int(round((start + SHIFT) / demod.PHASE))
        vd[late] += early_error * levels[third] * np.clip((start + demod.SETTLED + 1e-6 - time[late]) / 1e-6, 0, 1)
    flat = np.full_like(time, 1.0)
    terminals = {f"t{k}": flat * 0.8 for k in range(1, 5)}
    return {
        "time": time, "vd": vd, "aop": 0.8 + vd / 2, "aon": 0.8 - vd / 2, **terminals,
        "vdd": flat * 1.8, "isupply": -flat * supply_ma * 1e-3, "isc": flat * isc,
    }


def nominal(isc=158e-9):
    return 2 * demod.RFB["r25"] * isc


def test_spin_gain_known_answer(tmp_path):
    result = figures(tmp_path, "spin", spin_run(nominal() * 1.01), spin_run(nominal() * 5, 5))
    assert result["gain_error_pct_r25"] == pytest.approx(1.0, abs=0.05)
    assert result["gain_error_pct_r5"] == pytest.approx(0.0, abs=0.05)
    assert result["gain_error_pct"] == pytest.approx(1.0, abs=0.05)
    assert result["power_mw"] == pytest.approx(9.0, rel=1e-3)
    # outputs sit at 0.8 V +/- half of 25 mT x 7.98 mV/mT, and the 5 mT range swings as far
    assert result["out_max_v"] == pytest.approx(0.8 + 25 * nominal() * 1.01 / 2, rel=1e-3)
    assert result["out_min_v"] == pytest.approx(0.8 - 25 * nominal() * 1.01 / 2, rel=1e-3)


def test_spin_gain_catches_factor_two_and_sign(tmp_path):
    for gain, error in ((2 * nominal(), 100.0), (-nominal(), 200.0)):
        result = figures(tmp_path, "spin", spin_run(gain), spin_run(nominal() * 5, 5))
        assert result["gain_error_pct"] == pytest.approx(error, abs=0.5)


def test_spin_worst_range_in_both_orders(tmp_path):
    exact = (spin_run(nominal()), spin_run(nominal() * 5, 5))
    high = (spin_run(nominal() * 1.04), spin_run(nominal() * 5 * 1.04, 5))
    for r25, r5, worst in ((exact[0], high[1], "r5"), (high[0], exact[1], "r25")):
        result = figures(tmp_path, "spin", r25, r5)
        assert result["gain_error_pct"] == pytest.approx(4.0, abs=0.05)
        assert result[f"gain_error_pct_{worst}"] == pytest.approx(4.0, abs=0.05)


def test_settling_sees_late_error(tmp_path):
    result = figures(tmp_path, "spin", spin_run(nominal(), early_error=0.01), spin_run(nominal() * 5, 5))
    assert result["settle_pct_r25"] == pytest.approx(1.0, rel=0.05)
    assert result["settle_pct_r5"] < 1e-3


def test_settle_time_known_answer(tmp_path):
    # a reversal from -L to +L with tau 0.5 us enters the 0.1 % band after tau ln(2000), 3.80 us
    result = figures(tmp_path, "spin", spin_run(nominal()), spin_run(nominal() * 5, 5))
    assert result["settle_us_r25"] == pytest.approx(0.5 * np.log(2000), abs=0.06)
    assert result["settle_us"] == pytest.approx(0.5 * np.log(2000), abs=0.06)


def test_settle_time_catches_slow_range_in_both_orders(tmp_path):
    slow = spin_run(nominal() * 5, 5, tau=1e-6)
    fast = spin_run(nominal())
    result = figures(tmp_path, "spin", fast, slow)
    assert result["settle_us_r5"] == pytest.approx(np.log(2000), abs=0.06)
    assert result["settle_us"] == pytest.approx(np.log(2000), abs=0.06)
    fast_r5 = spin_run(nominal() * 5, 5)
    slow_r25 = spin_run(nominal(), tau=1e-6)
    result = figures(tmp_path, "spin", slow_r25, fast_r5)
    assert result["settle_us"] == pytest.approx(np.log(2000), abs=0.06)


def test_gap_range_sees_only_the_gaps(tmp_path):
    run = spin_run(nominal())
    time = run["time"]
    boundary = demod.SPIN_CYCLES["pos"] + 6 * demod.PHASE
    in_gap = (time > boundary + 20e-9) & (time < boundary + 80e-9)
    mid_phase = (time > boundary + 10e-6) & (time < boundary + 11e-6)
    run["t3"] = np.where(in_gap, 1.62, np.where(mid_phase, 1.75, run["t3"]))
    run["t1"] = np.where(in_gap, 0.12, run["t1"])
    result = figures(tmp_path, "spin", run, spin_run(nominal() * 5, 5))
    assert result["gap_max_v_r25"] == pytest.approx(1.62)
    assert result["gap_min_v_r25"] == pytest.approx(0.12)
    assert result["gap_max_v"] == pytest.approx(1.62)
    assert result["gap_min_v_r5"] == pytest.approx(0.8)


def test_bias_error_separates_reacquisition_from_static_error(tmp_path):
    run = spin_run(nominal())
    time = run["time"]
    # phase 3 of the first cycle drives t3 high: 1.3005 V at its end, 1.3020 V at 2 us, t1 low at 0.3 V
    first = demod.SPIN_CYCLES["pos"]
    start = first + 2 * demod.PHASE
    inside = (time >= start) & (time < start + demod.PHASE + STEP / 2)
    run["t3"] = np.where(inside, 1.3005 + 0.0015 * np.exp(-(time - start - 2e-6) / 1e-6), run["t3"])
    run["t1"] = np.where(inside, 0.3, run["t1"])
    for k, (high, low) in enumerate(((1, 3), (2, 4), (3, 1), (4, 2))):
        if k == 2:
            continue
        phase = (time >= first + k * demod.PHASE) & (time < first + (k + 1) * demod.PHASE + STEP / 2)
        run[f"t{high}"] = np.where(phase, 1.3, run[f"t{high}"])
        run[f"t{low}"] = np.where(phase, 0.3, run[f"t{low}"])
    result = figures(tmp_path, "spin", run, spin_run(nominal() * 5, 5))
    assert result["bias_error_mv"] == pytest.approx(1.5, rel=0.02)
    assert result["bias_static_mv"] == pytest.approx(0.5 + 1.5 * np.exp(-23), abs=0.01)


def test_truncated_file_fails(tmp_path):
    run = spin_run(nominal())
    keep = run["time"] < demod.SPIN_CYCLES["neg"] + demod.CYCLE / 2
    short = {key: value[keep] for key, value in run.items()}
    with pytest.raises(ValueError):
        figures(tmp_path, "spin", short, spin_run(nominal() * 5, 5))


def test_garbled_and_missing_input_fails(tmp_path):
    path = write(tmp_path / "offset_r25.dat", offset_run(0.0), demod.OFFSET_COLUMNS)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        demod.read_wrdata(garbled, demod.OFFSET_COLUMNS)
    with pytest.raises(ValueError):
        demod.read_wrdata(path, demod.SPIN_COLUMNS)
    names = ["offset_r25.dat", "offset_r5.dat", "offset_r25_neg.dat", "offset_r5_neg.dat"]
    for name in names[1:]:
        (tmp_path / name).write_text(path.read_text())
    full = [str(tmp_path / name) for name in names]
    assert demod.main(["offset"] + full) == 0
    with pytest.raises(FileNotFoundError):
        demod.main(["offset"] + full[:3] + [str(tmp_path / "absent" / "offset_r5_neg.dat")])
    with pytest.raises(SystemExit):
        demod.main(["offset", str(garbled)])
    with pytest.raises(SystemExit):
        demod.main(["offset", full[0], full[0]])
    with pytest.raises(ValueError):
        demod.main(["offset", full[0], full[1]] if demod.SAMPLE_SIGN == "neg" else ["offset", full[2], full[3]])


def test_mismatch_sample_prints_no_magnitude_over_both_signs(tmp_path, capsys):
    suffix = "_neg" if demod.SAMPLE_SIGN == "neg" else ""
    files = [str(write(tmp_path / f"offset_{scale}{suffix}.dat", offset_run(0.0), demod.OFFSET_COLUMNS))
             for scale in demod.SCALES]
    assert demod.main(["offset"] + files) == 0
    printed = capsys.readouterr().out
    assert f"offset_ut_r25_{demod.SAMPLE_SIGN} = " in printed
    assert "offset_ut_r5 = " in printed
    assert "offset_abs" not in printed
