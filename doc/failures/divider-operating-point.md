# divider decks: no operating point at -40 C

## 1 Failure

On the landed cells the divider deck stopped at cold_slow (ss, 1.14 V, -40 C, wcs passives) with "Transient
op failed, timestep too small". After the chain was fed by the bias cell, the AC run for the stage 1 input
capacitance (oscillator off) failed the same way, and with that mended the band 0 run at 0.25 V still did.
The band 7 run and the 5.3 GHz stand-in converged and divided by 32.

## 2 Cause

Gmin stepping, source stepping and the transient op all failed. With the TSPC stages removed the AC run
converged, because the chain's all-equal state holds CK near mid-supply, where their dynamic nodes are held by
leakage alone. In band 0 the tank with stage 1 attached still failed, while the tank with stage 1 on the
stand-in converged.

## 3 Fix

Both divider decks (benches/blocks/divider.sp and benches/divider.py) set `.option rshunt=1e12`, a 1 Tohm
shunt on every node, the size of gmin. The kick that starts the tank is unchanged.

## 4 Attempts

The attempts are listed in the following table. Each ran the operating point of a copy of the cold_slow deck.

| Change                                           | AC run (oscillator off) | Band 0, tank on stage 1 |
|--------------------------------------------------|-------------------------|-------------------------|
| none                                             | fails                   | fails                   |
| TSPC stages removed                              | converges               | not run                 |
| .nodeset on the TSPC nodes in one state          | converges               | fails                   |
| .nodeset of both tank nodes at 0.65 V            | converges               | fails                   |
| .nodeset of stage 1's clock nodes at 0.95 V      | not run                 | fails                   |
| .nodeset of the tank, its centre tap and inputs  | not run                 | fails                   |
| .option rshunt=1e12, no nodeset                  | converges               | converges               |
