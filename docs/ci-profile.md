# Where CI's time goes

CI is `.ci/run` on a clean clone with an empty HOME; it must end within 45 minutes on a 2-core
machine (`taskset -c 0,1`). This page holds two profiles of it: the tree before the rework of
issue 14 (main at 3ce9a8a) and after it. Each figure names the run that made it.

## How the figures were made

- CPU-seconds by program: `../shared/tools/cpu-by-command bash .ci/run` (process accounting,
  machine-wide while CI runs).
- CPU-seconds by computation: `make test` records each shared computation (the characterisation
  from source, each bench run, the energy points, each block flow) with the CPU-seconds of its
  process and of every child it waited for (`tests/session_cache.py`, `costs.jsonl` in the run's
  shared folder), and pytest's summary prints them.
- ngspice runs and CPU-seconds per table point, per cell and corner: `eras char` prints them
  (`cost:` lines; `eras.char.engine.cost_report`) and the pytest summary repeats the table of the
  characterisation from source.

## Before (main at 3ce9a8a)

`../shared/tools/cpu-by-command bash .ci/run` on a clean clone, empty HOME, 8 cores: CI passed in
1980 s (stage 1: 1960 s; stages 2 and 3 held no test). The accounting is machine-wide, and step-size
trials of this rework ran on the same machine during the first half of that run (about 1,860
ngspice runs and 2,300 CPU-seconds of them by their own count); the table gives what accounting
counted and, for ngspice, the part that was CI's.

| program | calls | CPU-s | CPU-s a call |
|---|---|---|---|
| ngspice (all) | 10,243 | 13,586 | 1.33 |
| ngspice (CI's, less the trials) | about 8,380 | about 11,300 | about 1.35 |
| klayout.bin | 390 | 1,307 | 3.35 |
| python3 | 440 | 219 | 0.50 |
| openroad.bin | 100 | 92 | 0.92 |
| magic | 145 | 64 | 0.44 |
| everything | 43,107 | 15,346 | |

The issue that asked for this page measured 321 CPU-minutes on 8 cores in 2711 s (ngspice 84 %,
7,802 runs at 2.07 CPU-s; KLayout 13 %, 370 runs at 7 s).

ngspice runs by computation in that run (counted from the run folders the run left; a bench run
folder is reused by the retries of its window search, so bench counts are table points, not runs):

| computation | ngspice runs |
|---|---|
| characterisation from source, the macro eras_blk (probe, 3 x 98 screening points, tables) | 2,588 |
| characterisation from source, the cells (tt 1.2 V / ss 1.08 V / tt 0.4 V, with the kit peers' datasheet points) | 764 / 874 / 1,194 |
| independent bench, cells (every point at tt 1.2 V, four at the others) | at least 681 |
| independent bench, macro (every point at tt 1.2 V, screening and 128 leakage states at each corner) | at least 954 |
| independent bench, datasheets (every cell and kit peer at (1,1), each corner) | at least 294 |
| energy sweep: characteriser at 3 points, bench at 4 points and 4 floor tests | 6 + 12 (each tens of CPU-s) |
| function, tie and DC tests | about 270 |

One ngspice run on this machine, unloaded (`/usr/bin/time` on decks the run left): a macro table
point at the smallest slew 2.1-2.4 CPU-s (a third of it reading the models and the DC sweep), an
adder point 0.5-1.5 CPU-s, an inverter point 0.15-0.3 CPU-s (two thirds of it reading the models).
Every table point took at least two runs (the window that settles, then one doubling fewer to
prove it the fewest), and an adder point at 0.4 V four or five. So the macro's characterisation
alone was about half of CI's ngspice time, and its bench about a quarter.

## After

(filled from the final runs; see the closing note of issue 14)
