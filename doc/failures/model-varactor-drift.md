# model: oscillator drift read as VCTRL load and phase shift

## 1 Failure

The first model bench took Kvco from two separate tuning runs, the VCTRL load from a 20 mV step in a
single run (benches/loop.py, varactor_load) and the ISF from the crossings of a single kicked run. At
tt in band 4 near 0.5 V the load read 1158 fF and Kvco 139 MHz/V over a 25 mV span, where the curve
between 0.45 and 0.65 V gives about 250 MHz/V.

## 2 Cause

The AC-coupled varactor groups recover their bias through 4 kohm with a time constant near 4 ns. After
start-up the oscillator held at 0.45 V fell from 4.7961 GHz at 5 ns to 4.7872 GHz at 16 ns, and the
current into VCTRL decayed from -7.3 uA at 3 ns to -0.31 uA at 16 ns. A baseline taken before a step
and held constant after it adds that decay to the step's charge. A frequency read a few nanoseconds
later than its neighbour carries the drift into Kvco. Across the 2.5 ns around a kick the drift moves
the crossings by about as much as a 10 fC kick does.

## 3 Fix

The lock point is measured on two copies of the loaded oscillator in one deck. Both start together
25 mV below the lock voltage, and one steps 50 mV up at 15 ns. Kvco comes from their frequencies over
the last 1.5 ns of 30 ns, and the load from the difference of the charges that they drew after the
step, so the drift is common and drops out. The same deck gives 262.5 MHz/V and 758 fF at that point.
The ISF run kicks one copy and subtracts the crossings of an unkicked twin. The tuning curves start
after 14 ns and hold each voltage for 5 ns. Note that varactor_load in benches/loop.py still uses a
single run.
