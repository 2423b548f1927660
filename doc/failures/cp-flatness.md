# cp: UP and DN currents move with VCP

## 1 Case

On the landed cells the pump bench (`signoff sim signoff/pll.toml pump --corner tt,slow,fast`) read
a largest deviation from the 0.55 V value of 6.2 % at tt, 11.9 % at slow and 7.4 % at fast, against
3 %. At tt and fast it is DN at VCP 0.25 V, and at slow UP at code 15 and VCP 0.85 V.

## 2 Cause

The DN sink (30 units of 4/4 um) is not cascoded, so its current rises with its drain voltage up to
VCP 0.55 V, where the DN switch pins the sink node. At slow and VCP 0.85 V the UP switch drops
0.12 V and leaves the UP source (2/2 um units at 1.25 uA) 0.17 V, below its saturation voltage. The
DAC sources share that node, so every code sags with UP.

## 3 Status

The row stays missed. With the six-unit DAC step (trim-dac-range.md) it reads 13.9 % at slow (UP at
code 15 and VCP 0.85 V), 6.3 % at tt and 7.6 % at fast. Meeting it needs UP sources of lower
density and a cascoded DN sink with more headroom at VCP 0.25 V and a small sink node, because the
cascoded sink of the earlier revision moved the loop's static error (cp-zero-skew-charge.md,
loop-static-error-block-revisions.md).

## 4 Attempts

The attempts are listed in the following table. Each was run on the pump bench only, on the cell
with the centred Icp and the five-unit DAC step, attempts 1 and 2 with the folded buffer
(cp-buffer-offset.md, attempt 1) and attempt 3 with the landed buffer. None met the row, so none
was run on the trim bench.

| No. | Change | UP at slow, code 8 (%) | Codes at slow (%) | DN tt / slow / fast (%) | Row (%) | Outcome |
|---|---|---|---|---|---|---|
| 0 | Cell before the attempts | -7.87 | -12.82 | -6.34 / -8.75 / -7.61 | 12.82 (slow) | reference |
| 1 | Every PMOS on VBP at 8/2 um (quarter density), VBP resistor 6.25 kohm, every NMOS on vbn at 2 um length | -3.48 | -6.88 | -9.04 / -7.68 / -10.87 | 10.87 (fast) | UP sag halved and DAC DNL at slow 0.16 LSB (0.19), the rest is the UP switch held by its 5 fF gate. The shorter sink moves DN more |
| 2 | As 1, NMOS left at 4 um length | -3.48 | -6.88 | -6.29 / -9.04 / -7.54 | 9.04 (slow) | Icp 2 % higher through the wider diode's narrow-width effect (161.7 uA UP, 164.7 uA DN at fast) |
| 3 | DN sink and reference cascoded (8/2 um bottom units, 8 cascodes of 16/0.5 um, vcn from a 0.5/3 um diode) | -7.87 | -12.82 | -8.61 / -7.97 / -6.49 | 12.82 (slow) | DN within 1 % from 0.55 to 0.85 V, but at 0.25 V the sink node near 0.2 V starves the stack (DN 6 to 9 % low), and its drains load the node as the landed sink. With a 1.5/2 um vcn diode the bottom devices sat at 50 mV and DN fell 6.9 % at tt |
