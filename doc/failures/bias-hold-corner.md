# loop decks: bandgap hold from tt collapses the bias at slow

## 1 Failure

On commit bbed935 the cycles bench at slow stopped with "no rise crossing of 0.6 in the waveform". In its
32 ns free run the tank swing fell from 1.0 V to 0.22 V and FB never toggled. The settle bench at slow
failed with the trim still stepping in its last 64 cycles. Both benches had met their rows at slow in the
sign-off run of commit cd114f4, before the bias hold.

## 2 Cause

Commit f80d716 held the bandgap nodes of the bias cell at fixed values for the operating point of the
whole-loop decks (VG 0.62 V, VNO 0.46 V, NA and NB 0.72 V, VREF 0.70 V), because without a hold the
operating point lands on a near-off state (VREF 64 mV at tt). Those values are the cell's own at tt. At
slow (125 C) the pnp VBE is 0.56 V, so the held NA and NB sat 0.16 V high, and after the release the
bandgap fell toward its off state. A `.nodeset` with the same values does not help: at tt the operating
point still lands at VREF 64 mV.

## 3 Fix

Each loop bench first finds the operating point of the bias cell alone at the run's corner (one `op`
deck, under a second) and holds those values (`loop.hold_bias`). A bias cell that settles outside 0.5 to
0.9 V at VREF stops the bench. At tt the values equal the earlier ones within 2 mV.

The runs are listed in the following table.

| Run | Hold | VREF in the free run | FB |
|---|---|---|---|
| cycles free run at slow, commit bbed935 | tt values | collapsing | no edge |
| same deck | `.nodeset` with tt values | 0.697 V | toggles |
| same deck at tt | `.nodeset` with tt values | 0.064 V | no edge |
| same deck at slow | the cell's own slow operating point | 0.697 V | toggles |
