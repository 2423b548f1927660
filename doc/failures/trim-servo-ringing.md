# trim: servo ringing at a walk code

## 1 Case

In the clean-clone sign-off run of commit cd114f4 three trim samples printed no figure. Tt sample
6, slow sample 1 and slow sample 4 stopped with "the servo moved FB by 0.538 ps (0.671, 0.366 ps)
between its last two pairs, more than 0.25 ps", each at a code on the walk (code 7 at tt), not at
code 8 or the settled code.

## 2 Cause

At tt sample 6 the FB shift at the pair boundaries of code 7 read 9.705, 9.120 and 9.657 ps, so
each move overshot the one before. The servo gain came from the charge slope at code 8, and at code
7 the loop ran at about twice that gain, so every retry from the last shift rang the same way.
Three more causes were found on the samples that still failed:

- The edge window opened at the REF source edge, so at slow, where FB leads by about 22 ps, the FB
  source edge fell outside it and its pin edge moved by up to 1.2 ps from cycle to cycle.
- The charge of the first cycles after start-up was about 0.1 fC off, which one warm-up cycle could
  not remove.
- The charge's slope near its zero is 30 uA at tt against 230 uA at slow, so a fixed guess of
  300 uA made the servo creep below the residual limit while still ps from the zero.

## 3 Fix

Attempts 2 and 3 are in the bench. The code result records whether the servo's last two moves had
opposite signs, and the residual limit of 0.25 ps is unchanged. The edge window is described in
doc/convergence.rst.

## 4 Attempts

The attempts are listed in the following table.

| No. | Change | Result and run | Kept |
|---|---|---|---|
| 1 | Each retry takes the slope measured by the run before it | tt sample 6 unchanged, 0.538 ps (sign-off run of commit cd114f4) | no |
| 2 | A retry after a ringing run halves the gain, a retry after a creeping run takes the slope that run measured | tt sample 6 settles, residual 0.126 ps, code 8, spe_trim +0.586 ps (benches/trim.py with that sample's header, commit cd114f4 plus this change). Slow sample 1 still fails | yes |
| 3 | Window opens 80 ps ahead of each REF source edge (breakpoints every 4 ps), six warm-up cycles at the coarse step, slope fitted over the pairs of a code, retry from the fit's zero | tt sample 6, slow samples 1 and 4 and fast sample 3 print figures and settle on the codes that the walk reached before (benches/trim.py with each sample's header from that run). Slow sample 8 not run alone | yes |
