# ----------------------------------------------------------------------------
# test_model_bench_units.py  Model bench lock and trim figures in microseconds
# ----------------------------------------------------------------------------
import importlib.util
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)


def test_lock_and_trim_print_the_model_times_unscaled(monkeypatch):
    from model import closed_loop, time_domain

    monkeypatch.setattr(time_domain, "LoopParameters", lambda **figures: figures)
    monkeypatch.setattr(closed_loop, "lock_and_trim_times", lambda params, seed=1: (4.48, 2.133))
    monkeypatch.setattr(model_bench, "REPORT", model_bench.model_blocks.Report())
    model_bench.lock_and_trim({})
    assert model_bench.REPORT.lines == ["lock_us = 4.480", "trim_us = 2.133"]
