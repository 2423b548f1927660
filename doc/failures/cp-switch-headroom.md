# cp: steering switches starved the sources

## 1 Case

The first pump had a 3 um UP switch with its body on VDD and a 1 um DN switch. In
benches/blocks/cp.sp at tt the DN switch dropped 0.32 V at 150 uA, so DN fell to 124 uA at VCP
0.25 V (18 % below UP), and the UP switch dropped 0.34 V at VCP 0.55 V, so UP began to sag 2 % at
VCP 0.83 V.

## 2 Cause

At a gate drive near 0.9 V the IHP SG13G2 lv devices at minimum length carry about 19 uA per um
(PMOS) at 50 mV, far less than the first estimate, and the UP switch also lost drive to body
effect.

## 3 Fix

Both switches were widened to the 5 fF gate limit (UP 4.5 um, DN 3 um, at most 4.8 fF measured over
the corners), the UP switch bodies were tied to PUP and the DN sink moved to 4 um / 4 um units. The
same bench gives DN 143.6 uA at VCP 0.25 V and the 2 % UP sag at 0.87 V (tt).
