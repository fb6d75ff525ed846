# ERAS

ERAS is a small, pitch-matched library of near-threshold datapath slices for the open IHP SG13G2
130 nm kit, written in Python. Layout is drawn with gdstk from our own device primitives, sized by
the kit's own rule table; every cell is signed off with the kit's KLayout decks (`run_drc.py`,
`run_lvs.py`), extracted with Magic, characterised with ngspice at 1.2 V and at a low-voltage corner,
and placed as a hard macro by OpenROAD beside `sg13g2_stdcell` logic.

## Two commands

On a fresh machine with the EDA image (KLayout, Magic, ngspice, OpenROAD + OpenSTA, Yosys, Icarus
Verilog, OpenROAD-flow-scripts in `$FLOW_HOME`, the kit under `$PDK_ROOT`):

    make          # main job: rebuild every cell from source, sign it off, characterise, write its views,
                  # re-simulate them on the independent bench, sweep the adder's energy, run both blocks
    make test     # the tests, in the spec's order (central cells and routed block, sequential cells, the rest)

Both start with `make setup`, which makes `.venv` with the pinned packages of `requirements.txt` and
installs the `eras` command in `.venv/bin`. `.ci/run` is what CI runs: it checks the tools, sets an
empty `HOME`, runs `make test`, prints each stage's wall time and, last, the list of unmet figures.

`make test` runs three stages in the spec's order, each only after the one before passed: the
central cells and the routed blocks, the sequential cells with their Liberty arcs, the other cells
(`spec/items.yaml` gives every cell its stage; a test parametrised on a cell runs in that cell's
stage). A stage whose tests do not collect fails; a stage with no test passes only while every cell
of that stage is a row of `unmet.yaml` (`tests/stage.py`). Each stage runs on one pytest-xdist
worker a core (`JOBS`, default `nproc`, which counts the cores `taskset` allows). Tests that share a
fixture of their own file run together on one worker; the heavy results that tests of several files
read (the characterisation from source, the independent bench's runs, the energy sweep's points)
are computed once a `make test` by whichever worker asks first and shared with the others and with
the later stages (`tests/session_cache.py`); every ngspice run of every worker holds one of as many
slots as there are cores, so the workers' pools together never start more ngspice processes than
that. The pytest summary lists each of those computations with its CPU-seconds, and `eras char`'s
cost per cell and corner (table points, ngspice runs, CPU-seconds a point); `docs/ci-profile.md`
holds the profile of a whole CI run. `make steps` (not part of `make`) runs the characteriser's
time-step rule against a fine-step reference on a set of table points at every corner and fails when
a figure is more than the regeneration gate (1 % or 0.5 ps) away from it.

The Makefile sets `PDK=ihp-sg13g2` itself: on these machines the inherited `$PDK` names another kit.

## The `eras` command

    eras build NAME... --out DIR     # DIR/NAME.gds for a cell, an abutment array or a macro ('all' = every cell)
    eras drc NAME... --run-dir DIR   # the kit's run_drc.py, full deck, --no_density; clean = no marker;
                                     # then every contact column and via landing holds the cuts its primitive promised
    eras lvs NAME... --run-dir DIR   # the kit's run_lvs.py, deep; pass = match line AND device count
    eras pex NAME... --run-dir DIR   # Magic extraction with parasitic capacitance, checked against the CDL
    eras char NAME... --run-dir DIR  # ngspice characterisation -> lib/eras_<corner>.lib
    eras views NAME...               # LEF and Verilog (specify delays from the Liberty) into cells/<name>/
    eras block --run-dir DIR         # both OpenROAD blocks (--design eras_block|eras_rows|all), merged DRC and LVS

Each verb has `--help`. `drc`, `lvs` and `pex` build NAME from source into `DIR/NAME/` and run the
tool in `DIR/NAME/run/`, which they empty first: a verdict reads only what its own run wrote.
`drc` and `lvs` check `--jobs N` names at once (default: the cores this process may use).
`char` ends with its cost: per cell and corner the table points, ngspice processes and CPU-seconds
(in all and a point), the leakage states and their CPU-seconds (also in `DIR/cost.txt`).

How `char` simulates a table point: the related input rises, then falls; the edge window is one
input ramp plus a first settle guess doubled the fewest times for every output to sit within 0.5 %
of its rail at the end of both edges. One ngspice run simulates the window of K doublings and
measures every quantity over each shorter candidate window from its own edge, so it answers for
all of them; K is one more than the arc's reference point (index (1,1)) needed, so most points
take one run, and a run whose K is more than one above the window it finds is repeated at that
window plus one (the time step is a fraction of the simulated window: it stays within a factor
two of the chosen window's). The points of an arc after its reference point, and the screening
states of a macro's input -> output pair, run in one ngspice process a round: the models are read
once, and each point's transient starts from its own operating point, so its figures are those of
a run of its own (`docs/ci-profile.md`).
With one NAME, `--gds FILE` (and `--cdl FILE` for `lvs` and `pex`) checks those files instead
of the ones built from source. An extraction is accepted only when its netlist carries every port
of the CDL and its number of transistors (gate fingers: `m` x `ng`), so a layout with a missing
well or a short is an error, not a netlist.

## Layout of the repository

| folder | what |
|---|---|
| `eras/kit.py` | the kit: rule values by the kit's rule names (`drc('M1.b')`), layers by the kit's names; `nokit` errors |
| `eras/devices.py`, `eras/template.py` | device primitives; the slice canvas (rails, ties, wells, tracks) — see `docs/template.md` |
| `eras/cells/` | one object per cell: its schematic (the committed CDL) and its layout as named steps |
| `eras/arrays.py`, `eras/macro.py`, `eras/route/` | abutment arrays, the macro, our networkx channel router |
| `eras/signoff/` | the kit's DRC and LVS, Magic extraction (checked against the CDL), one emptied folder per run (`rundir`), cut counts against the primitives' promises (`conformance`), the kit XOR check |
| `eras/char/`, `eras/views/` | characterisation and Liberty (`ripple.py`: the adder's energy per addition against supply, and its functional floors); LEF, Verilog and datasheets |
| `cells/<name>/` | the CDL (a schematic written apart from the layout) and the committed views of one cell |
| `lib/` | per-corner Liberty and the library LEF |
| `macros/<name>/` | committed views of a macro: CDL, LEF, structural Verilog, Liberty per corner |
| `flow/` | the OpenROAD-flow-scripts blocks: `eras_block` (kit flops around the macro) and `flow/rows/` (`eras_rows`, every slice in ERAS rows) |
| `spec/signoff.yaml` | the one signoff spec: corners, corner-RC pairs, SDC values, derates, limits, gate tolerances |
| `bench/` | independent SPICE benches and Liberty reader that share no code with the characteriser (`python bench/resim.py --help`; `bench/ripple.py` re-simulates the adder's energy report) |
| `tests/` | ordered by hierarchy; `tests/cases/` are inputs we wrote, `tests/fixtures/` files from elsewhere |
| `unmet.yaml` | the one list of figures not yet met; every skipped test names a row of it |

Never committed: GDS, extraction output, waveforms, DEF, routed results, logs. They are rebuilt.

## Packages

The packages the spec names, gdstk and networkx, are both served by PyPI and used as they are;
no package was replaced. pytest-xdist runs the tests on several workers. Pinned versions are in `requirements.txt`.

## Cells and macros

| name | what | size (um) | nearest kit cell |
|---|---|---|---|
| `eras_inv_1` | slice inverter, Wn 0.74 / Wp 1.12 (the kit inv_1 sizes) | 1.44 x 5.04 (7.258 um2) | `sg13g2_inv_1` (5.443 um2) |
| `eras_inv_2`, `eras_inv_4` | the same inverter source with 2 and 4 gate fingers of those sizes | 1.92 / 2.88 x 5.04 (9.677 / 14.515 um2) | `sg13g2_inv_2` (7.258), `sg13g2_inv_4` (10.886 um2) |
| `eras_buf_1`, `eras_buf_2` | two stages (kit buf_1 / buf_2 sizes); the output stage's fingers are the drive | 2.40 / 2.88 x 5.04 (12.096 / 14.515 um2) | `sg13g2_buf_1` (7.258), `sg13g2_buf_2` (9.072 um2) |
| `eras_tiehi`, `eras_tielo` | constant 1 / 0 on Y: a diode-connected device holds the output device's gate, no gate on a rail | 1.44 x 5.04 (7.258 um2) | `sg13g2_tiehi`, `sg13g2_tielo` (7.258 um2) |
| `eras_fill_1`, `eras_fill_2` | one / two sites of rails, ties and wells, no devices | 0.48 / 0.96 x 5.04 (2.419 / 4.838 um2) | `sg13g2_fill_1` (1.814), `sg13g2_fill_2` (3.629 um2) |
| `eras_ginv_1`, `eras_gbuf_1` | gated forms: `g` = drawn on the gated canvas, PMOS sources on the virtual supply VDDV (Metal3 strap), NWell on VDD | as `eras_inv_1` / `eras_buf_1` | `sg13g2_inv_1`, `sg13g2_buf_1` |
| `eras_tap` | tap slice: ties under both rails and a rail-to-rail decoupling pair | 1.44 x 5.04 (7.258 um2) | `sg13g2_decap_4` |
| `eras_fa28_1` | 28-transistor static CMOS mirror full adder on the gated canvas, every device 0.30 / 0.13 um (sized for energy at 0.3-0.6 V); carry pins on mirrored Metal2 columns for a column of bits (`docs/template.md`) | 8.64 x 5.04 (43.55 um2) | the kit has no full adder: `sg13g2_xor2_1` + `sg13g2_xor2_1` + `sg13g2_and2_1` + `sg13g2_a21o_1` as Yosys maps one (50.80 um2) |
| `eras_array_fa4` | abutment array: a 4-bit column of `eras_fa28_1`, alternate bits R180, each carry a straight Metal2 link across the shared rail | 8.64 x 20.16 | - |
| `eras_blk` | the hard macro of `eras_block`: two inverter rows (tap, inverter, inverter, fill) and a 2-bit ripple of `eras_fa28_1` (bit 1 turned R180 above bit 0, the carry closed by a straight link across the shared rail, not routed), tiled and routed by our router; VDDV a power pin of its own | 10.56 x 21.2 | - |
| `eras_block` | OpenROAD block: twelve kit flops driving every input of the macro and sampling every output, VDDV a block supply port of its own (`flow/`) | 150 x 150 die | - |
| `eras_rows` | OpenROAD block: every row cell placed and routed by ORFS in `eras_slice` rows, among them a 4-bit ripple of `eras_fa28_1` placed fixed as a column (alternate bits R180), gated slices on a VDDV net of their own (`flow/rows/`, netlist `flow/src/eras_rows.v`) | 45.12 x 50.4 die | - |

Every slice carries its own ties under both rails ("tap every slice"), so any slice passes DRC and
LVS alone; the tap slice adds decoupling and gives the kit's LVS, which drops device-free
circuits, something to compare. The template (rails, ties, NWell and pSD edges, tracks, pins) is
in `docs/template.md`, each number beside the rule that sets it. Each cell's one-page datasheet,
beside the nearest kit cell measured with the same bench, is `cells/<name>/datasheet.md`.

## Corners

From `spec/signoff.yaml`: tt 1.2 V 25 C, ss 1.08 V 125 C and the low-voltage corner tt 0.4 V
25 C (`lib/eras_<corner>.lib`, `macros/<name>/<name>_<corner>.lib`). The block is timed at the
two corners the kit has standard-cell Liberty for (tt 1.2 V, ss 1.08 V), each with its RC set.

## What the tests prove (`make test`)

- rules come from the kit's table by rule name; an unknown rule, a malformed table or an unknown
  kit (`nokit`) is a clear error;
- every cell, the abutment arrays and the macro are clean in the kit DRC and match in the kit LVS
  (match line and device count); both routed blocks' merged GDS too. The cells and arrays go through
  one run of the kit DRC deck together, each marker counted for the layout it lies in
  (`eras.signoff.drc.run_drc_batch`; a copy 5 nm under M1.b among clean ones fails alone, a marker
  no layout holds or a run that did not finish fails every layout); `make signoff` runs the deck on
  each alone. A fill slice has no devices,
  so instead of LVS its extraction must have VDD and VSS as two separate ports with nothing but
  capacitance between them and no supply current at any corner; a Metal1 bar across fails it;
- `eras_array_rows` puts every row cell, in R0 and MY, beside every other in each order (one
  Eulerian walk over the ordered pairs, read back from the GDS: a slice removed loses exactly its
  two pairs), in mirrored rows that share rails, gated beside ungated, each run of abutted gated
  slices on one VDDV net;
- the full adder: kit DRC clean alone, in `eras_array_rows` and in the 4-bit column; kit LVS
  matches with 28 devices; A and CI swapped on the layout's labels, or the !CO node cut between the
  carry and the sum stage, fail LVS; a carry link cut in the column fails LVS, a notch that leaves
  half of it matches; after extraction each output sits within 1 % of its rail at every corner and
  input state (its sizing rule), and a 10 Mohm leak on S is caught; the Verilog model's
  conditional specify paths each name the Liberty group whose `when` holds in the same states;
- the adder's energy per addition on a 4-bit ripple chain driven by kit inverters, from 1.2 V down
  to its functional floor, beside the kit composite (`eras.char.ripple`, `cells/eras_fa28_1/energy.json`
  and `energy.svg`): the report regenerates within 1 % at 1.2 V and at each minimum, an independent
  bench (`bench/ripple.py`) agrees within 5 % and confirms each floor (one grid step lower fails);
  an energy doubled or halved, the drivers' energy left out, the maximum given as the minimum or
  a floor one step too low in the report are caught;
- LVS tells VDDV from VDD: a gated inverter whose PMOS source is strapped to the VDD rail fails,
  the same bar a grid step short matches; the VDDV strap cut between two gated slices fails;
- `eras_rows` (`flow/rows/`): OpenROAD-flow-scripts places and routes every row cell in rows of
  `SITE eras_slice` with only ERAS views (eras_tap and the fills as fillers, eras_buf for the
  resizer, the gated slices' VDDV on a net and PDN stripes of its own, the 4-bit ripple's bits
  fixed as a column before placement, each carry closed where a CO column lines up with the next
  CI column, read back from the routed DEF); TritonRoute ends with no violation, the merged GDS is
  kit-DRC clean and matches in kit LVS with its device count, STA at tt and ss reads the ERAS
  Liberty; a wire shorting two nets and a bar joining VDDV to VDD each fail LVS;
- `eras_blk` and `eras_block`: the macro's carry between its two adder bits is closed by its link
  before routing and never routed (read back from the GDS), a bit left unturned or a link between
  two nets is refused; the macro's Liberty has one arc per input-output pair at its dominant side
  state (`eras/char/macro.py`); VDDV shorted to VDD inside the macro, or joined to VDD at the block,
  fails LVS, and the block's written netlist keeps VDDV a port and net of its own;
- tie cells: after extraction the output sits within 1 % of VDD of the rail its Liberty function
  states, at tt, ss and 0.4 V; a copy with the function inverted or the pin on the internal node
  fails;
- a verdict reads only its own run: DRC, LVS and extraction empty their run folder, and each verb
  rerun into a used folder after its input was damaged (a spacing cut, a schematic with pins
  swapped, deleted or empty, a layout without NWell) fails; a tool that writes nothing fails;
- extraction checks itself: a layout without NWell, an output shorted to VSS or a gate removed is
  an error; an isolated island is not;
- every contact column, poly contact, tie row and Via1/Via2 landing holds exactly the cuts its
  primitive drew (`eras.signoff.conformance`, which the kit's DRC and LVS cannot see): one cut
  removed, added or moved out of its column fails, one moved a grid step inside it passes;
- damaged copies are caught: a Metal1 space 5 nm below M1.b (the exact rule passes), the output's
  only via removed, the NMOS drain cut from the PMOS drain, two schematic pins swapped, a LEF pin
  moved off its shape, a Liberty delay halved, a wire shorting two nets of the merged block;
- ngspice on the Magic-extracted netlists matches the Verilog model at tt, ss and 0.4 V (every
  logic cell, both supplies of a gated slice on the bench supply);
- committed LEF, Liberty, Verilog and datasheets equal what the source regenerates (Liberty within
  1 % or 0.5 ps, with a just-past and a just-inside case for each side and entry kind);
- LEF against the fresh GDS, by code that is not the writer's (`tests/lefcheck.py`): pins plus OBS
  cover every Metal1-3 shape; SIZE, ORIGIN and FOREIGN match the prBoundary and the top cell;
  CLASS by what the cell is (CORE; CORE TIEHIGH/TIELOW for a constant output; CORE SPACER for no
  devices and no signal pin), SITE, DIRECTION and USE match the site, the CDL, the Liberty and the
  cell's declared pins (a gated slice's VDD: Liberty `pg_type : nwell`, LEF USE POWER); one damaged
  copy of each fails;
- one pin set across views (`tests/viewcheck.py`): CDL, LEF, Liberty and Verilog of every cell and
  the macro carry the same pins, directions and power/ground roles; an extra pin in any one view
  fails;
- an independent bench (`bench/`, no shared code) re-simulates every Liberty entry type within 5 %
  or 2 ps: in CI the arc of every one-arc cell at four table points ((1,1), (0,0), (0,3), (3,0))
  at every corner, every arc of the adder at (1,1) at every corner (CI -> CO when A&!B at the four
  points), every pair of the macro at (1,1) at every corner (in0 -> out0 at the four points), the
  macro's screening over every side state and its 128 leakage states at tt 1.2 V; every point of
  every table at every corner under `make` (`make resim`);
- every number of every regenerated Liberty (cells and macro, every corner) equals the
  characteriser's own number of the same run, read back with the bench's parser (`eras char` keeps
  them beside its run); with the regeneration gate this holds the table points the bench's CI sample
  leaves out: a point doubled outside the sample, in a regenerated or a committed Liberty, is caught;
  OpenSTA reads every Liberty without a warning;
- the bench also reads each Liberty back with its own parser: units, thresholds, operating
  conditions, voltage map, every table's axes and the limits equal `spec/signoff.yaml`; each
  `function` equals ngspice's DC levels of the extracted cell at every input state; each arc's
  `timing_sense`, `when` and `sdf_cond` follow from the function (proved on a test-case
  Liberty with conditional arcs, `tests/cases/when_arcs.lib`); the characteriser's reading of a
  function agrees with the bench's (XOR binds before AND, as the Liberty manual and OpenSTA read it);
- no cell's Activ, GatPoly and Metal1 equal any kit cell (KLayout XOR; the kit cells themselves are
  the negative control);
- the flow's constraints and settings equal the signoff spec as values: OpenSTA reads the SDC on
  the synthesised block (a clock, I/O delays on every port and edge, transitions, loads, derates,
  limits, and nothing else: an added exception fails), and make evaluates `flow/config.mk` through
  the flow's own Makefile (each corner reads the kit's and the macro's Liberty of that corner, the
  SDC and scripts are the repository's, each corner has its RC set); the routed run's logs show
  each stage read those Liberty files.

Figures not met yet are listed in `unmet.yaml`; a skipped test must name one of its rows.
