# refin in the benches: REF and FB at the PFD's pins

## 1 Case

With refin in analog/pll.spice the decks that wire the PFD by hand must pass REF through refin and
take FB from tspc_div4 or from a stage equal to its FB driver, with both pins at zero skew where a
figure is read at zero skew. Two first versions of the decks missed that.

In the pfd bench, REF was moved onto the divider's FB edge by whole measuring runs. The FB phase of
tspc_div4 comes from its state at the operating point, so the first run could leave REF up to a
REF period from FB, and the bench took three runs of 28 s each (97 s at tt against the 120 s half
of its 4 minutes on a loaded machine).

In the pfd block deck, FB passed a second copy of the deck's own driver, whose sizes equal refin's
but whose internal node carries no wire. FB reached the PFD 12.3 ps ahead of REFI at zero skew, and
the net UP less DN width read +9.06 ps with REF 20 ps ahead and -38.72 ps with FB 20 ps ahead.

## 2 Cause

The bench placement needed one run that knows nothing of the FB phase. The block deck's two paths
differed by refin's 2 fF wire on its internal node, which slows the edge into its output driver.

## 3 Fix

The pfd bench places REF from a short run of the pins with every cell that loads them and the PFD
held off (place.sp, 4 ps step), and then runs its measuring deck. That deck is run again, up to
three times, until the pins meet within 1 ps. One run sufficed at tt, slow and fast in
`signoff sim signoff/pll.toml pfd --corner tt,slow,fast -j 1` of commit cd40df0. The block
deck passes FB through a second refin copy with the REF port's wire at its input, so the paths are
alike.

## 4 Attempts

The attempts are listed in the following table.

| No. | Change | Result and run | Kept |
|---|---|---|---|
| 1 | pfd bench moves REF by the skew of each measuring run | three runs, 97 s wall at tt, reset pulse 145.08 and 145.53 ps (`python3 benches/pfd.py --corner tt`, tree over commit b96435c, not landed) | no |
| 2 | Short placement run, then one measuring run | one measuring run, 32 s wall at tt, reset pulse 145.05 and 145.49 ps, pins within 0.29 ps (same command and tree) | yes, commit 95397a6 |
| 3 | pfd block deck, FB through a second copy of the deck's driver | pins 12.3 ps apart, net width +9.06 and -38.72 ps at +-20 ps (`python3 benches/blocks/run_all.py --corner tt --decks pfd --jobs 1`, same tree) | no |
| 4 | Second refin copy with the port's wire on the FB path | both pins at 21.222 ns as printed (1 ps), net width +24.00 and -24.24 ps, T_D 150.95 ps (same command and tree) | yes, commit 95397a6 |
