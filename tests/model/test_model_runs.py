import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import model  # noqa: E402
from toplevel import BenchError  # noqa: E402

CHECK_FAILED = """result = fail dac lines changed before reg_ready
[700000000] %Fatal: model_parameters.sv:62: Assertion failed in model_parameters.fail: model: dac lines changed before reg_ready
%Error: model/model_parameters.sv:62: Verilog $stop
Aborting...
"""
NO_LOCK = """lock_bound_us = 100
result = fail cal_fail
[100000000000] %Fatal: model_bench.sv:212: Assertion failed in model_bench.finish_fail: model_bench: cal_fail
%Error: model/model_bench.sv:212: Verilog $stop
Aborting...
"""
LOCKED = """lock_us = 14.12
result = ok
- model_bench.sv:218: Verilog $finish
"""


def fake_model(folder, monkeypatch, output, status):
    text = folder / "output.txt"
    text.write_text(output)
    executable = folder / "model_bench"
    executable.write_text(f"#!/bin/sh\ncat {text}\nexit {status}\n")
    executable.chmod(0o755)
    monkeypatch.setattr(model, "MODEL", executable)
    return SimpleNamespace(folder=folder)


def test_assertion_message_found():
    assert model.assertion_failure(CHECK_FAILED).endswith("model: dac lines changed before reg_ready")
    bare = "[5] %Error: checks.sv:30: Assertion failed in model_checks: 'assert' failed.\n"
    assert "'assert' failed" in model.assertion_failure(bare)


def test_bench_end_is_no_assertion():
    assert model.assertion_failure(NO_LOCK) is None
    assert model.assertion_failure(LOCKED) is None


def test_accepted_result_with_failed_check(tmp_path, monkeypatch):
    corner = fake_model(tmp_path, monkeypatch, CHECK_FAILED.splitlines()[1] + "\n" + NO_LOCK, 1)
    with pytest.raises(BenchError, match="assertion"):
        model.model_run(corner, tmp_path / "parameters.txt", "cold_start", allowed=model.NO_LOCK, ratio=9, seed=1)


def test_ok_result_after_error(tmp_path, monkeypatch):
    corner = fake_model(tmp_path, monkeypatch, CHECK_FAILED.splitlines()[1] + "\n" + LOCKED, 0)
    with pytest.raises(BenchError, match="dac lines changed before reg_ready"):
        model.model_run(corner, tmp_path / "parameters.txt", "cold_start", ratio=8, seed=1)


def test_check_failure_stops_run(tmp_path, monkeypatch):
    corner = fake_model(tmp_path, monkeypatch, CHECK_FAILED, 1)
    with pytest.raises(BenchError, match="assertion"):
        model.model_run(corner, tmp_path / "parameters.txt", "bandwidth", step_lsb=1, gain=0)


def test_allowed_end_and_clean_run(tmp_path, monkeypatch):
    corner = fake_model(tmp_path, monkeypatch, NO_LOCK, 1)
    figures, _ = model.model_run(corner, tmp_path / "parameters.txt", "cold_start", allowed=model.NO_LOCK, ratio=9,
                                 seed=1)
    assert figures["outcome"] == "fail cal_fail"
    corner = fake_model(tmp_path, monkeypatch, LOCKED, 0)
    figures, _ = model.model_run(corner, tmp_path / "parameters.txt", "cold_start", ratio=8, seed=1)
    assert figures["lock_us"] == "14.12"
