import os
import subprocess
import sys
from pathlib import Path

import pytest

from scripts import seq_bench

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def log(name):
    return (CASES / name).read_text()


def test_summary_of_a_clean_run():
    assert seq_bench.parse_summary(log("seq_log_pass.txt")) == {"failures": 0, "unknown_outputs": 0}


def test_summary_keeps_both_counts_apart():
    assert seq_bench.parse_summary(log("seq_log_fail.txt")) == {"failures": 728, "unknown_outputs": 2}


def test_category_lines_are_not_the_summary():
    text = log("seq_log_pass.txt").replace("SEQ SUMMARY failures 0 unknown_outputs 0\n", "")
    assert "deadband: 0 failures" in text
    with pytest.raises(ValueError):
        seq_bench.parse_summary(text)


@pytest.mark.parametrize("name", ["seq_log_truncated.txt", "seq_log_garbled.txt"])
def test_unfinished_or_garbled_log_fails(name):
    with pytest.raises(ValueError):
        seq_bench.parse_summary(log(name))


def test_empty_log_fails():
    with pytest.raises(ValueError):
        seq_bench.parse_summary("")


def test_two_summaries_fail():
    text = log("seq_log_pass.txt") + "SEQ SUMMARY failures 3 unknown_outputs 0\n"
    with pytest.raises(ValueError):
        seq_bench.parse_summary(text)


def run_bench(tmp_path, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "seq_bench.py"), *arguments],
                          cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)


def test_compile_error_prints_no_figures(tmp_path):
    result = run_bench(tmp_path, "--model", str(CASES / "seq_broken_model.sv"))
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "unknown_outputs =" not in result.stdout


def test_missing_model_prints_no_figures(tmp_path):
    result = run_bench(tmp_path, "--model", str(tmp_path / "absent.sv"))
    assert result.returncode != 0
    assert "failures =" not in result.stdout
