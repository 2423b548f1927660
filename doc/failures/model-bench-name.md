# model: bench script hid the model package

## 1 Failure

With the model bench saved as benches/model.py, every other script in benches/ stopped at its first
import. `python3 benches/cycles.py --help` ended in "cannot import name 'blocks' from partially
initialized module 'model'".

## 2 Cause

Python puts the folder of the script it runs first on its path. A module named model.py in benches/
was then found before the model package at the project root, so `from model import measure` in
benches/loop.py loaded the bench instead of the package.

## 3 Fix

The bench is benches/model_bench.py, and signoff/pll.toml runs it under the bench name model. Its
decks stay in benches/model/, a folder without `__init__.py`, which Python passes over in favour of the
package.
