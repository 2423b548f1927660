# outbuf: output swing below 600 mV

## 1 Failure

The tt run of benches/blocks/vco.sp gave 473 mV differential peak to peak at the ADC load in the lowest
band, and the slow run later gave 527 mV over 4.70 to 4.90 GHz, against the 600 mV required.

## 2 Cause

The output swing followed the tank swing, so the PMOS pair was not switching fully. The 216 fF coupling
capacitors lost about a fifth of the tank swing to the pair's gate capacitance, and the 100 ohm loads at
3.6 mA left no margin.

## 3 Fix

The coupling capacitors were raised to 600 fF, the pair to 64 um, the loads to about 160 ohm and the tail to
4.1 mA. The slow run then gave just over 600 mV.

## 4 Second failure

The first osc bench run at slow gave 583 mV at the ADC load over 4.70 to 4.90 GHz, and the band-switched
varactor lowered the tank swing of the low bands further (594 mV at the buffer output in band 0 at tt).

## 5 Fix

The buffer tail was raised to 5.0 mA (m=250) and the oscillator tail to 3.5 mA (m=175), because the buffer
output still followed the tank swing. The osc bench now reads 717 mV at slow as the least swing over 4.70 to
4.90 GHz.
