from pathlib import Path

import pytest

from aucgmc.ngspice import SimulationError, run

CASES = Path(__file__).parent / "cases"


def test_divider_gives_hand_value(tmp_path):
    values = run(CASES / "divider.sp", tmp_path, expect=["vout"])
    assert values["vout"] == pytest.approx(0.75, abs=1e-6)
    assert (tmp_path / "run.log").exists()
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_syntax_error_fails(tmp_path):
    with pytest.raises(SimulationError, match="not a valid resistor"):
        run(CASES / "broken.sp", tmp_path, expect=["vout"])


def test_undefined_parameter_fails(tmp_path):
    deck = "undefined parameter\nV1 in 0 1\nR1 in 0 {rmissing}\n.op\n.end\n"
    with pytest.raises(SimulationError, match="rmissing"):
        run(deck, tmp_path)


def test_missing_value_fails(tmp_path):
    with pytest.raises(SimulationError, match="no value printed for gain"):
        run(CASES / "divider.sp", tmp_path, expect=["vout", "gain"])


def test_failed_measure_fails(tmp_path):
    with pytest.raises(SimulationError, match="trise"):
        run(CASES / "failed_measure.sp", tmp_path)


def test_value_not_finite_fails(tmp_path):
    with pytest.raises(SimulationError, match="vout is not a finite number"):
        run(CASES / "not_finite.sp", tmp_path)


def test_time_out_fails(tmp_path):
    deck = "long run\nV1 in 0 sin(0 1 1meg)\nR1 in out 1k\nC1 out 0 1n\n.tran 1n 1\n.control\nrun\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="no result within"):
        run(deck, tmp_path, timeout=0.5)


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice not found"):
        run(CASES / "divider.sp", tmp_path)
