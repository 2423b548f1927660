# ----------------------------------------------------------------------------
# test_model_bench_pushing.py  Tail pushing from the pushed copies of the ISF run
# ----------------------------------------------------------------------------
import importlib.util
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("model_blocks", ROOT / "benches" / "model_blocks.py")
model_blocks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_blocks)

TIME = np.arange(0.0, 31e-9, 1e-12)


def copy(frequency):
    return (np.sin(2 * math.pi * frequency * TIME), None)


def test_pushing_is_the_frequency_step_over_twice_the_current():
    step = 0.5e6
    found = model_blocks.tail_pushing(TIME, [copy(4.8e9 - step), copy(4.8e9 + step)], 4)
    assert found == pytest.approx(2 * math.pi * 2 * step / (2 * model_blocks.PUSH_CURRENT),
                                  rel=1e-3)


def test_a_stopped_copy_fails_the_bench_with_its_band():
    with pytest.raises(model_blocks.BlockFailure, match="band 4 with its tail pushed"):
        model_blocks.tail_pushing(TIME, [copy(4.8e9), (np.zeros_like(TIME), None)], 4)
