# Trim co-simulation: vector bit order

## 1 Case

The first run of benches/blocks/trim_cosim.sp at tt (run folder trim_cosim, `python3
benches/cosim.py`) read code 0 on every cycle, although the logic resets to code 8.

## 2 Cause

The deck listed the d_cosim nodes from bit 0 up, but ivlng maps a list's first node to the vector's
top bit (shown by a one-bit echo module), so CLK75 landed on a preset bit and no clock reached the
logic.

## 3 Fix

The deck lists both vectors from the top bit down and reports an error when the code does not read
8 in reset or the preset after release.
