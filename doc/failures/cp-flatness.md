# cp: UP and DN currents move with VCP

## 1 Failure

The pump bench (`signoff sim signoff/pll.toml pump --corner tt,slow,fast`) read a largest
deviation from the 0.55 V value of 6.2 % at tt, 11.9 % at slow and 7.4 % at fast on the landed
cells, against 3 %. At tt and fast it is DN at VCP 0.25 V. At slow it is UP at code 15 and VCP
0.85 V.

## 2 Cause

The DN sink (30 units of 4/4 um) is not cascoded. Its current rises steadily with its drain
voltage from VCP 0.25 V to 0.55 V and then holds, because the DN switch pins the sink node once
VCP is above about 0.55 V. At slow the UP source (2/2 um units at 1.25 uA) has 0.17 V left across
it at VCP 0.85 V, since the UP switch drops 0.12 V there, which is below its saturation voltage.
The DAC sources share the same node, so every code sags with UP.

## 3 Attempts

Each attempt was run on the pump bench only, on the cell with the centred Icp and the five-unit
DAC step. Attempts 1 and 2 also carried the folded buffer (cp-buffer-offset.md, attempt 1), and
attempt 3 the landed buffer. None met the row, so none was run on the trim bench.

| No. | Change                                                                       | UP at slow, code 8 (%) | Codes at slow (%) | DN tt/slow/fast (%)   | Row (%)       |
|-----|------------------------------------------------------------------------------|------------------------|-------------------|-----------------------|---------------|
| 0   | Cell before the attempts                                                     | -7.87                  | -12.82            | -6.34 / -8.75 / -7.61 | 12.82 (slow)  |
| 1   | Every PMOS on VBP at 8/2 um (quarter density), VBP resistor 6.25 kohm, and every NMOS on vbn at 2 um length | -3.48 | -6.88 | -9.04 / -7.68 / -10.87 | 10.87 (fast) |
| 2   | As 1, with the NMOS left at 4 um length                                      | -3.48                  | -6.88             | -6.29 / -9.04 / -7.54 | 9.04 (slow)   |
| 3   | DN sink and reference cascoded (8/2 um bottom units, 8 cascodes of 16/0.5 um, vcn from a 0.5/3 um diode) | -7.87 | -12.82 | -8.61 / -7.97 / -6.49 | 12.82 (slow) |

The quarter-density sources halve the UP sag at slow, and the DAC's DNL at slow falls from 0.19
to 0.16 LSB. The rest of the UP sag is the UP switch, which cannot grow past its 5 fF gate. A
shorter DN sink lowers its saturation voltage but raises its output conductance, so DN moves
more. Attempt 2 also raised Icp by 2 % (161.7 uA UP and 164.7 uA DN at fast) through the
narrow-width effect of the wider diode.

The cascode of attempt 3 holds DN within 1 % from VCP 0.55 to 0.85 V, but at 0.25 V the sink
node sits near 0.2 V, which is less than the two stacked devices need, so DN still falls by
6 to 9 %. Its cascode drains put about as much junction on the sink node as the landed sink.
With the first vcn diode (1.5/2 um) the bottom devices sat at 50 mV and DN fell by 6.9 % at tt.

## 4 Standing

The row stays missed. With the six-unit DAC step now in the cell (trim-dac-range.md) it reads
13.9 % at slow (UP at code 15 and VCP 0.85 V), 6.3 % at tt and 7.6 % at fast. Meeting it needs a
cascoded DN sink with more headroom at VCP 0.25 V and a small sink node, because the cascoded
sink of the earlier revision moved the loop's static error (cp-zero-skew-charge.md,
loop-static-error-block-revisions.md), and UP sources of lower density.
