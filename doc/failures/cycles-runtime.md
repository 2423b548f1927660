# cycles: run time

## 1 Cost

The cycles bench took 1018 s at tt, 904 s at slow and 1109 s at fast in the CI run of commit
fcd5cf5, against the 1200 s that half of its 40 minutes allows. Every deck but the band search
is the whole transistor loop at the tank step of 4.17 ps. The time of each deck at tt is
listed in the following table.

| Deck | Loop time (ns) | Wall at tt (s) | Read for |
|------|----------------|----------------|----------|
| tuning points of the visited bands | 8 each | about 60 | band and lock voltage |
| free run at the search's voltage | 32 | 223 | frequency over 24 to 32 ns, which sets the preset |
| free run at the preset | 32 | 259 | the preset within 3e-4, FB edges that place REF |
| closed run | 91 | 472 | ten REF cycles from the first REF edge at 21 ns |

## 2 Change

The closed run now ends 0.5 ns after the tenth REF cycle, past the REF and FB edges that close
it, instead of half a REF period after it. The run keeps every time point before its end, so
the counts, the charges and the start error are unchanged.

## 3 What stays

The other decks hold the figures and were left as they are, for the following reasons.

- The oscillator's frequency still drifts after its start. At tt it read 55 ppm higher over 16
  to 24 ns than over 24 to 32 ns in the free run of the CI run. Both free runs cut to 24 ns,
  with the preset read over 16 to 24 ns (`signoff sim signoff/pll.toml cycles --corner tt --out
  build/c1tt` on commit 950c4bd with that change, 794 s), set the preset 1.3 mV lower, and the
  charge of the tenth cycle rose from 5.09 to 5.84 fC.
- free_run checks three FB periods, and at slow the third FB edge came at 26.3 ns, so no free
  run can end much before 30 ns at every corner.
- REF starts after 16 ns, as in the lock bench. An earlier start would put the ten cycles in
  the faster drift after the tank's start and move the charges as well.

The ten cycles alone are about 16,000 time points, 330 s at the 20 ms a point of the CI run.

## 4 Result

The closed run covers 88 ns instead of 91 ns at tt (22,258 time points against 22,971), about
15 s less at the CI run's speed. The runs of this change (`signoff sim signoff/pll.toml cycles
--corner CORNER --out build/DIR`, one thread) printed the same preset, start error, counts and
charges as the CI run of commit fcd5cf5, as the following table shows.

| Corner | Run | Free runs (s) | Closed run (s) | Wall (s) | start_error_ps | Charge of cycles 1 and 10 (fC) |
|--------|-----|---------------|----------------|----------|----------------|--------------------------------|
| tt     | CI, fcd5cf5 | 223 + 259 | 472 | 1018 | 30.84 | 10.76, 5.09 |
| tt     | build/c2tt  | 160 + 154 | 475 | 840  | 30.84 | 10.76, 5.09 |
| slow   | CI, fcd5cf5 | 185 + 220 | 386 | 904  | 31.00 | 13.13, 5.25 |
| slow   | build/c2slow | 142 + 120 | 304 | 667  | 31.00 | 13.13, 5.25 |
| fast   | CI, fcd5cf5 | 183 + 211 | 484 | 1109 | 30.73 | 10.32, 5.66 |
| fast   | build/c2fast | 151 + 156 | 455 | 922 | 30.73 | 10.32, 5.66 |

The wall times differ mostly with the load on the machine. The bench stays near 1000 s at the
CI run's load, since the closed run and the two free runs hold its figures.
