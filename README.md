# ERAS

ERAS is a small, pitch-matched library of near-threshold datapath slices for the open IHP SG13G2
130 nm kit, written in Python. Layout is drawn with gdstk from our own device primitives, sized by
the kit's own rule table; every cell is signed off with the kit's KLayout decks (`run_drc.py`,
`run_lvs.py`), extracted with Magic, characterised with ngspice at 1.2 V and at a low-voltage corner,
and placed as a hard macro by OpenROAD beside `sg13g2_stdcell` logic.

## Two commands

On a fresh machine with the EDA image (KLayout, Magic, ngspice, OpenROAD + OpenSTA, Yosys, Icarus
Verilog, OpenROAD-flow-scripts in `$FLOW_HOME`, the kit under `$PDK_ROOT`):

    make          # main job: rebuild every cell from source, sign it off, characterise, write its views, run the block
    make test     # the tests, in the spec's order (central cells and routed block, sequential cells, the rest)

Both start with `make setup`, which makes `.venv` with the pinned packages of `requirements.txt` and
installs the `eras` command in `.venv/bin`. `.ci/run` is what CI runs: it checks the tools, sets an
empty `HOME`, runs `make test`, prints each stage's wall time and, last, the list of unmet figures.

The Makefile sets `PDK=ihp-sg13g2` itself: on these machines the inherited `$PDK` is `sky130A`.

## The `eras` command

    eras build NAME... --out DIR     # DIR/NAME.gds for a cell, an abutment array or a macro ('all' = every cell)
    eras drc NAME... --run-dir DIR   # the kit's run_drc.py, full deck, --no_density; clean = no marker
    eras lvs NAME... --run-dir DIR   # the kit's run_lvs.py, deep; pass = match line AND device count
    eras pex NAME... --run-dir DIR   # Magic extraction with parasitic capacitance
    eras char NAME... --run-dir DIR  # ngspice characterisation -> lib/eras_<corner>.lib
    eras views NAME...               # LEF and Verilog (specify delays from the Liberty) into cells/<name>/
    eras block --run-dir DIR         # the OpenROAD block around the macro, merged DRC and LVS

Each verb has `--help`.

## Layout of the repository

| folder | what |
|---|---|
| `eras/kit.py` | the kit: rule values by the kit's rule names (`drc('M1.b')`), layers by the kit's names; `nokit` errors |
| `eras/devices.py`, `eras/template.py` | device primitives; the slice canvas (rails, ties, wells, tracks) — see `docs/template.md` |
| `eras/cells/` | one object per cell: its schematic (the committed CDL) and its layout as named steps |
| `eras/arrays.py`, `eras/macro.py`, `eras/route/` | abutment arrays, the macro, our networkx channel router |
| `eras/signoff/` | the kit's DRC and LVS, Magic extraction, the kit XOR check |
| `eras/char/`, `eras/views/` | characterisation and Liberty; LEF, Verilog and datasheets |
| `cells/<name>/` | the hand-written CDL and the committed views of one cell |
| `lib/` | per-corner Liberty and the library LEF |
| `macros/<name>/` | committed views of a macro |
| `flow/` | the OpenROAD-flow-scripts block |
| `spec/signoff.yaml` | the one signoff spec: corners, corner-RC pairs, SDC values, derates, limits, gate tolerances |
| `bench/` | independent SPICE benches that share no code with the characteriser |
| `tests/` | ordered by hierarchy; `tests/cases/` are inputs we wrote, `tests/fixtures/` files from elsewhere |
| `unmet.yaml` | the one list of figures not yet met; every skipped test names a row of it |

Never committed: GDS, extraction output, waveforms, DEF, routed results, logs. They are rebuilt.

## Packages

The packages the spec names, gdstk and networkx, are both served by PyPI and used as they are;
no package was replaced. Pinned versions are in `requirements.txt`.

## Cells and macros

| name | what | size (um) | nearest kit cell |
|---|---|---|---|
| `eras_inv_1` | slice inverter, Wn 0.74 / Wp 1.12 (the kit inv_1 sizes) | 1.44 x 5.04 (7.258 um2) | `sg13g2_inv_1` (5.443 um2) |
| `eras_tap` | tap slice: ties under both rails and a rail-to-rail decoupling pair | 1.44 x 5.04 (7.258 um2) | `sg13g2_decap_4` |
| `eras_blk_inv` | macro: two bit rows (tap, inverter, inverter), tiled and routed by our router | 4.80 x 11.12 | - |
| `eras_block` | OpenROAD block: four kit flops around the macro (`flow/`) | 150 x 150 die | - |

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
- every cell, the abutment array and the macro are clean in the kit DRC and match in the kit LVS
  (match line and device count); the routed block's merged GDS too;
- damaged copies are caught: a Metal1 space 5 nm below M1.b (the exact rule passes), the output's
  only via removed, the NMOS drain cut from the PMOS drain, two schematic pins swapped, a LEF pin
  moved off its shape, a Liberty delay halved, a wire shorting two nets of the merged block;
- ngspice on the Magic-extracted netlists matches the Verilog model at tt, ss and 0.4 V;
- committed LEF, Liberty, Verilog and datasheets equal what the source regenerates (Liberty within
  1 % or 0.5 ps, with a just-past and a just-inside case for each side and entry kind);
- an independent bench (`bench/`, no shared code) re-simulates every Liberty entry type within 5 %
  or 2 ps; OpenSTA reads every Liberty without a warning;
- no cell's Activ, GatPoly and Metal1 equal any kit cell (KLayout XOR; the kit cells themselves are
  the negative control);
- the flow's SDC and settings equal the signoff spec.

Figures not met yet are listed in `unmet.yaml`; a skipped test must name one of its rows.
