# Where CI's time goes

CI is `.ci/run` on a clean clone with an empty HOME. The specification gives it 60 minutes; the
project's own rule is 45 minutes on a 2-core machine (`taskset -c 0,1`). This page holds two profiles of it: the tree before the rework of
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

Another run of the same tree, not made for this page, counted 321 CPU-minutes on 8 cores in 2711 s
(ngspice 84 %, 7,802 runs at 2.07 CPU-s; KLayout 13 %, 370 runs at 7 s).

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

## After (main at 099a01e)

`../shared/tools/cpu-by-command bash .ci/run` on a clean clone, empty HOME, 8 cores, nothing else
running: CI passed in 1268 s (stage 1: 1184 s; stage 2: 7 s, no test, its two cells are rows of
`unmet.yaml`; stage 3: 55 s).

| program | calls | CPU-s | CPU-s a call |
|---|---|---|---|
| ngspice | 4,618 | 7,071 | 1.53 |
| klayout.bin | 384 | 1,193 | 3.11 |
| python | 140 | 357 | 2.55 |
| openroad.bin | 100 | 125 | 1.25 |
| magic | 132 | 65 | 0.49 |
| everything | 32,443 | 8,901 | |

By computation (pytest's summary of the same run: CPU-seconds of the computation's process and of
every child it waited for):

| computation | CPU-s | wall s (8 cores) |
|---|---|---|
| characterisation from source (`eras char all`: the macro, the cells, the kit peers' datasheet points) | 4,988 | 1,111 |
| independent bench, cells (every arc at four points at every corner) | 757 | 355 |
| independent bench, macro (every pair at (1,1) at every corner, in0 -> out0 at four points, screening and leakage at tt 1.2 V) | 755 | 392 |
| independent bench, the kit peers of the datasheets at (1,1) at every corner | 238 | 98 |
| energy sweep: the characteriser at 3 points | 127 | 466 |
| energy sweep: the bench at 4 points and 4 floor tests | 304 | 454 |
| block `eras_block` (flow, STA, merged DRC and LVS) | 397 | 270 |
| block `eras_rows` | 326 | 267 |
| the rest (cell DRC and LVS, damaged copies, extraction, function tests, views) | about 1,000 | |

`eras char` in that run, ngspice per cell and corner (table points, runs, CPU-s, CPU-s a point):

| cell | tt 1.2 V | ss 1.08 V | tt 0.4 V |
|---|---|---|---|
| eras_blk (macro; 128 leakage states apart, 57 CPU-s a corner) | 369, 400, 1060, 2.87 | 369, 392, 1128, 3.06 | 324, 408, 1551, 4.79 |
| eras_fa28_1 | 288, 306, 261, 0.91 | 288, 319, 259, 0.90 | 288, 322, 305, 1.06 |
| eras_inv_1 | 16, 17, 4.2, 0.27 | 16, 17, 3.6, 0.22 | 16, 17, 2.9, 0.18 |
| eras_buf_2 | 16, 17, 6.4, 0.40 | 16, 17, 5.6, 0.35 | 16, 26, 6.4, 0.40 |
| every cell, the macro and the kit peers | 2,337 points, 2,650 runs, 4,753 CPU-s, 2.03 a point; leakage 546 states, 199 CPU-s | | |

A table point now takes 1.13 ngspice runs on average (2,650 for 2,337 points), where it took two
to five. The macro is 73 % of the characterisation's ngspice time: 42 devices and 405 coupling
capacitors, about 1,000 time steps a run, 0.5 ms a Newton iteration (ngspice's `rusage all` on one
of its decks: 3,000 iterations, 1.5 s of 1.9 s in device evaluation).

### On 2 cores

`taskset -c 0,1 ../shared/tools/cpu-by-command bash .ci/run` on a clean clone of the same main,
empty HOME, nothing else running: CI passed in 3577 s (stage 1: 3430 s; stage 2: 8 s; stage 3:
116 s), 6,926 CPU-s (ngspice 4,618 runs, 5,477 CPU-s; klayout.bin 1,006; python 218; openroad 86;
magic 51). A run costs about a fifth less CPU here than with eight at once. By computation: the
characterisation from source 3,887 CPU-s (3,042 s of wall time), the cells' bench 641, the macro's
bench 567, the kit peers' bench 137, the energy sweep 76 and 262, the blocks 256 and 251.

## `make`, the main job

A fresh clone of main at 6420a85, empty HOME, 8 cores, `make` target by target: setup 15 s,
cells 3 s, signoff 69 s (DRC and LVS of every cell, array and the macro, `--jobs 8`), char 503 s
(3,655 ngspice CPU-s), views 3 s, resim 950 s (the bench at every point of every table at every
corner: 8,634 of 8,634 cell entries and 4,818 of 4,818 macro entries agree), energy 420 s (29 of
29 figures agree), block 238 s: 2201 s in all (an earlier run of the tree before took 4093 s).
`make` on 2 cores was not timed.

## The time-step rule (after 8d52d91)

The characteriser's largest time step was window / 500, but at least 20 steps over the input ramp
and never finer than window / 2000: where the ramp is short against the window (the smallest slews,
the macro's long windows) the whole window ran at up to window / 2000. Now the step is window / 500
throughout; the input ramp is written as 8 collinear segments, each vertex a breakpoint where ngspice
places a time point and cuts its next step; a point whose output transition spans fewer than 10
steps is run again at its window with the step a twentieth of that transition (`eras/char/bench.py`).

Against a fine-step reference (window / 2000 and at most a fiftieth of the ramp, over the whole
window, a plain two-point ramp), `python -m eras.char.steps --run-dir /tmp/steps2 --jobs 8`
(`make steps`) on 204 table points at the three corners (every point of eras_inv_1 and eras_inv_4;
six points of three arcs of eras_fa28_1 and of three arcs of the macro eras_blk): no figure past the
regeneration gate (1 % or 0.5 ps); the largest deviation 0.64 of the gate (eras_blk in0 -> out0,
tt 1.2 V, (0,3), output-rise internal energy 8.721 fJ against 8.778 fJ). ngspice CPU-seconds: 212
for the rule, 1,383 for the reference.

`eras char all --jobs 8 --run-dir /tmp/charnew/run` on 8 cores, nothing else running (`cost:` lines):
table points 2,761 runs and 2,344 CPU-seconds where 099a01e took 2,650 and 4,753; the macro
591 / 549 / 535 CPU-s at tt 1.2 V / ss 1.08 V / tt 0.4 V (was 1,060 / 1,128 / 1,551), eras_fa28_1
162 / 177 / 171 (was 261 / 259 / 305); 335 s of wall time.

What moved in the committed Liberty (every entry of lib/ and macros/eras_blk/, old against new):
delays at most 0.25 %, transitions at most 1.9 % (0.13 ps), pin capacitances at most 0.2 %,
internal energies at most 1.34 %, leakage unchanged. Three entries moved past the regeneration
gate, all at tt 1.2 V at index (1,2): eras_inv_4 fall_transition 35.44 -> 34.85 ps, eras_inv_4
fall_power 6.010 -> 5.929 fJ, eras_inv_2 fall_power 3.222 -> 3.264 fJ. Each moved to the fine
reference: `python -m eras.char.steps --run-dir /tmp/pt1 --point eras_inv_4 tt_1p20V_25C 1 2` (and
`eras_inv_2`) gives 34.86 ps, 5.930 fJ and 3.265 fJ at the reference steps. The old rule's step
there was 7 to 8 ps (window / 500, the ramp's twentieth being longer), under five steps over the
35 ps output edge.

## The other cuts of this rework

- Leakage: every input state of a cell at a corner in one ngspice run, the input sources altered
  between operating points (`bench.simulate_leakages`). `eras char all --jobs 6` (run folder
  /tmp/charleaks): 546 states in 43 CPU-s where one run a state took 139; the cells' Liberty came
  out byte-equal, the macro's differs in the last printed digit of four leakage values.
- The kit DRC of every cell and array in one run of the deck (`eras.signoff.drc.run_drc_batch`,
  `checks.drc_all`): 16 layouts (and a damaged copy) in 48 CPU-s where a run each took about
  13 CPU-s, mostly the deck's start-up (`tests/test_21c_drc_batch.py` holds the attribution).
- The routed blocks' merged GDS: the kit DRC in one process (`run_drc.py --mp=1`). With `--mp`
  above 1 the kit's runner starts one KLayout a rule table, each reading the layout again:
  eras_block's merged GDS took 217 CPU-s that way (`--mp=2`, one core) and 56 CPU-s in one
  process, both clean.
- The bench: a cell's views start their window search from one probe view's window
  (eras_fa28_1 at the CI sample: 425 CPU-s where it took 469, every entry the same).
- Tried and not adopted: window / 300 (`make steps` with the constant changed: no figure past the
  gate, but the macro's characterisation at tt 0.4 V took as long, 687 against 696 CPU-s, the
  finer re-runs of short output edges eating the saving); ngspice `.option bypass=1` (slower).

## Timing on this machine

The same ngspice deck (one macro table point), run five times one after another on an idle
machine, took 1.44 to 2.07 CPU-seconds: this machine's speed moves by a fifth from one minute to
the next, and a whole CI run with it. Two 2-core runs of this rework, both on clean clones with an
empty HOME (`taskset -c 0,1 bash .ci/run`):

| tree | CI total | stage 1 | stage 3 | CPU-s (user + sys) | what else ran |
|---|---|---|---|---|---|
| ac22e22 + the docs (the step rule) | 2774 s | 2639 s | 110 s | 5,475 | a characterisation on 6 other cores for about 16 of its first 20 minutes, then a `make` on 2 others for 19 |
| c904230 (+ leakage, DRC in one run, bench probe) | 3193 s | 3098 s | 65 s | 6,160 | nothing for its first 30 minutes, then step studies and characterisations on 5 to 6 other cores |

The second run did less work and took more CPU: eras_block's flow 324 CPU-s where the first took
229, the characterisation 3,062 where it took 2,719.

## After this rework (main at 875ce80)

`bash .ci/run` on clean clones of 875ce80 with an empty HOME, nothing else running:

| cores | CI total | stage 1 | stage 2 | stage 3 | CPU-s (user + sys) |
|---|---|---|---|---|---|
| 8 | 913 s | 843 s | 9 s (no test) | 40 s | 6,578 |
| 2 (`taskset -c 0,1`) | 2794 s | 2722 s | 5 s (no test) | 44 s | 5,458 |

By computation, from pytest's summary of the 2-core run (CPU-s, wall s): the characterisation
from source 3,035 / 2,379; the macro's bench 611 / 927; the cells' bench 464 / 448; the energy
sweep's bench 244 / 194 and its characteriser 93 / 99; the kit peers' bench 122 / 168; the blocks
152 / 274 (eras_rows) and 154 / 269 (eras_block); the cells' DRC in one run 40 / 40.

`eras char` in the 2-core run, table points, ngspice runs, CPU-s, CPU-s a point:

| cell | tt 1.2 V | ss 1.08 V | tt 0.4 V |
|---|---|---|---|
| eras_blk (leakage: 128 states, 8-9 CPU-s a corner) | 369, 420, 742, 2.01 | 369, 390, 773, 2.09 | 324, 408, 671, 2.07 |
| eras_fa28_1 | 288, 306, 188, 0.65 | 288, 319, 208, 0.72 | 288, 322, 170, 0.59 |
| every cell, the macro and the kit peers | 2,337 points, 2,761 runs, 2,956 CPU-s, 1.26 a point; leakage 546 states, 48 CPU-s | | |

The characterisation is the run's longest computation (2,379 s of its 2,722 s in stage 1), and
both cores were busy throughout (5,458 CPU-s in 2,794 s): the wall time follows the CPU.

## Several table points in one ngspice process (main at 9515c19 to fd99089)

A macro run spent about a third of its CPU before its transient (`rusage all` on one deck: netlist
loading 0.10 s, subcircuit and parameter expansion 0.15 s, the DC sweep 0.10 s, the transient
1.2 s) and an inverter run two thirds. Now the table points of an arc (the 15 points after its
reference point) and the screening states of an input -> output pair run in one process a round
(`bench.simulate_edges`, `engine.run_grouped`): the first point's netlist and DC sweep, then each
point's transient with its input ramp, side inputs and load set by `alter` (a DC sweep again for
each other side state). Each transient starts from its own operating point, so a point's
transient measures are those of its own deck, digit for digit (`tests/test_35_char_cli.py`: three
points of eras_inv_1 alone and together; eras_fa28_1's four A -> S states, whose static currents
agree to 1e-6 where a DC sweep follows another state's; a failed process run again one deck a
point). The window search is unchanged: a round runs the next run every unfinished point asks for.

What it saved (`eras char ... --jobs 4`, the old tree and the new run at once on cores 4-7 and 0-3):
eras_inv_1, eras_buf_2 and eras_fa28_1 at the three corners 756 -> 546 CPU-s; the macro eras_blk
2,548 CPU-s on the old tree against 2,124 for the tables grouped alone, then 1,925 CPU-s with the
screening grouped too (a later run). Every Liberty file came out byte-equal to the committed one
(the characteriser's raw numbers differ from the old run's by at most 1.4e-9, relative).

The bench (`bench/resim.py`, its own code): every input state of a leakage view at a corner in one
run (`_leaks`; 16 macro states 6.4 -> 1.8 s, eras_fa28_1's 8 states 1.5 -> 0.3 s), and in CI the
adder's 18 arc views at (1,1) with one view, CI -> CO when A&!B, at the four points, as the macro's
pairs already were (`tests/char_checks.py` `resim_points`): the cells' bench 568-621 -> 290 CPU-s on
2 cores.

The check that moved to `make resim`: the bench at (0,0), (0,3) and (3,0) of the adder's 17 other
arc views. No planted-fault test used those points (the bench's planted faults are on eras_inv_1 and
at (1,1) of the adder). A point of those tables doubled, in a committed or a regenerated Liberty, is
caught by the regeneration gate (`tests/test_31_liberty_regen.py`) and the writer check
(`tests/test_31b_writer.py`); an error of the characteriser that shows at a table's corners is
caught at the four points of every one-arc cell and of the adder's sample view (the same code
characterises every arc); a sample point or a view's (1,1) left out is a gap
(`tests/test_32b_resim_fa.py::test_fa_sample_view_point_missing_reported`).

2-core runs (`taskset -c 0,1 bash .ci/run`, clean clone, empty HOME, nothing else running):

| tree | CI total | stage 1 | stage 2 | stage 3 | the characterisation (CPU-s / wall s) | notes |
|---|---|---|---|---|---|---|
| 9515c19 (grouped points) | 2715 s | 2623 s | 10 s | 64 s | 2,485 / 1,455 | the benches ran slower than at 875ce80: the cells' 568 CPU-s where it took 464 |
| 9515c19, under `../shared/tools/cpu-by-command` | 2893 s | 2874 s | not run | not run | 2,757 / 1,729 | one test of stage 1 failed (a cost table shared between tests in one process; mended in 7afddb3), so stages 2 and 3 did not run |
| 7afddb3 (+ the adder's bench sample) | 2643 s | 2552 s | 10 s | 63 s | 2,659 / 1,631 | |
| fd99089 (+ the bench's leakage in one run) | 2947 s | 2809 s | 21 s | 99 s | 2,737 / 1,808 | a slow spell: stage 3's tests, the same as in the run above, took 99 s where they took 63 s; the blocks 190 and 214 CPU-s where they took 129 and 168 |

Process accounting of the 9515c19 run on 2 cores: ngspice 1,807 calls, 4,609 CPU-s (2.55 a call);
klayout.bin 254 calls, 572 CPU-s; python 203; openroad.bin 127; magic 58; 5,600 CPU-s in all.
ngspice runs fell from 4,618 (099a01e on 2 cores) to 1,807.

`eras char` in the 7afddb3 run, table points, ngspice processes, CPU-s, CPU-s a point:

| cell | tt 1.2 V | ss 1.08 V | tt 0.4 V |
|---|---|---|---|
| eras_blk | 369, 49, 694, 1.88 | 369, 47, 610, 1.65 | 324, 48, 616, 1.90 |
| eras_fa28_1 | 288, 30, 167, 0.58 | 288, 37, 183, 0.64 | 288, 36, 165, 0.57 |
| every cell, the macro and the kit peers | 2,337 points, 404 processes, 2,574 CPU-s, 1.10 a point; leakage 546 states, 62 CPU-s | | |

## What is left

CI on 2 cores met the 45 minutes once on this rework's trees (2643 s at 7afddb3) and missed them
twice (2715 s at 9515c19, 2947 s at fd99089, which does less work than both): the same tests took
up to half as long again from one run to the next on this machine (stage 3: 63 s and 99 s). The
run's CPU is about 5,100-5,600 CPU-s, so 45 minutes on 2 cores holds only while the machine runs
at its faster speed (unmet.yaml, `ci-two-cores`). The characterisation from source is about half of
it (the macro eras_blk about 1,900 CPU-s: 98 screening runs and about 270 table points a corner,
1.6-2.1 CPU-s a point, nearly all of it the transient); the benches of the macro and the cells
about 1,000 (the macro's bench spent about 4.6 CPU-s a point in the 9515c19 run under accounting,
724 CPU-s less about 60 for leakage over 142 points, where the characteriser spends 1.6-2.1: its
window search proves the fewest settled window with a run one window shorter wherever the first
edge alone does not show it; runs a point were not counted). `make` on 2 cores was not timed in
this rework.
