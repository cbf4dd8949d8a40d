# Crossed-corner notes

## 1. Runs

`make crossings` runs each bench once at each crossing of `design/crossings/crossings.toml` through `signoff sim`, with at most JOBS runs at once, and writes doc/crossings.md with `scripts/crossing_table.py`. BENCHES and CROSSINGS choose a subset. Each run keeps its folder, its log and a small record of its command, start, length and exit status under build/crossings/BENCH/, and the record is written from every run found there. The record judges nothing itself. Each row's figure comes from the run's values file and its verdict and limit from the line that signoff printed for the row. A run that leaves no values file, lacks a figure, has a row with a figure and no verdict, or prints a row line that cannot be read, is listed as failed with the reason from its log, and the target then exits non-zero after the record is written.

With the gm-R core redrawn for the switched degeneration of the lower codes, `make crossings JOBS=3` ran the 90 runs again from 20:20 to 21:24 on 2026-12-20, while `make swing`, `make leakage-sweep` and `make mismatch` shared the machine. The runs add up to 10,557 s (the sum of the wall times in their run records), the longest 284 s. Every run gave its figures, and no row that binds at a crossing was missed. The hd3 runs now also give the project's rows of the 24 dB and 18 dB codes at each crossing, -62.9 dBc at worst (24 dB code, sf at 1.62 V and 85 C), and the ac runs give each code's gain and band edges.

Before that redraw, with all five leaves drawn, `make crossings JOBS=5` ran the 90 runs in 43.9 minutes of wall time and 196 minutes of user CPU time, while `make mismatch JOBS=3` shared the machine. The leakage runs were the longest (up to 532 s each) and the startup and loops runs the shortest (16 s at most). Every run gave its figures, and no row that binds at a crossing was missed.

The first cut ran `make crossings BENCHES="startup loops ac noise hd3" JOBS=2` on the schematic in 1 min 53 s of wall time and 3 min 39 s of user CPU time (50 runs, none over 11 s), and `make crossings BENCHES=function CROSSINGS=ff_1v62_85c` in 84 s. Every run gave its figures. The supply and wakeup benches were not run at the crossings, and function at one crossing only.

## 2. HD3 at low supply and high temperature
On the first cut, HD3 of the 30 dB code at 1.0 Vpp read -45.1 to -45.8 dBc at 1.62 V and 85 C with every process (ss, tt, ff, sf and fs), against the specification's -55 dBc, while the other crossings read -59.9 dBc or better. The cause was the gm-R output common mode held at vdd/2, which left the cascodes without room when hot. bba_gmr now takes its common mode from its own reference that follows the pair drains (bba_gmr notes), and the record of the drawn chain reads -60.3 dBc at worst (sf at 1.62 V and 85 C). The hd3, ac and noise benches are kept at 1.62 V and 85 C in CI through `at` rows of signoff/bosbeatamp.toml.

## 3. Noise margin when hot
On the first cut, noise met its 7 nV/rtHz limit at every crossing with only 0.12 nV/rtHz to spare (6.88 nV/rtHz at ff_highrc, 6.85 at ss_1v62_85c), against the 0.3 that the architecture's budgets section asks for. With the 850 uA tail and the wider pair, the worst crossing reads 6.50 nV/rtHz with all five leaves drawn (ff_highrc).

## 4. Operating point at ss_lowrc
The first whole run on the drawn core lost the operating point of the ac bench at ss_lowrc, and the bench refused its figures because the gates sat off vcm_in. Every run now gives ngspice's fallback transient 200 us (testbench notes), and the rerun of that crossing gave its figures.

## 5. signoff sim at a crossing
- `signoff sim` draws the mismatch samples of every row with `samples` at a named corner too: the hd3 bench ran eleven times at one crossing. The target passes `--samples 0`, so each bench runs once.
- `signoff sim` exits 1 when a row is missed, the same as when a run gives no value, so the exit status cannot tell a miss from a failed run. The record reads the values file and the log instead.
- `signoff sim` prints its verdict on rows that the limits give at tt only (`corners = ["tt"]`, for example function_tt and active_current) at the crossings too. The record keeps that verdict, names such a row in its bench's table header (tt only) and lists its misses apart from those of the rows that bind at the crossing. The active current reads 1.44 to 1.48 mA at 1.62 V and 85 C and 1.53 mA at sf, 1.98 V and 85 C, against its 1.4 mA limit at tt.
- The project's .gitignore ignores every `*.log`, so the run logs among the test cases in tests/cases/crossing_table were added with `git add -f`.
