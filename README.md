# UGLI

UGLI, the Unequal-arrival Gate Library Inspector, tells a designer which timing arcs of the IHP sg13g2_stdcell library are wrong when two or three inputs of a gate switch close together, and by how much. The kit's Liberty times every arc with one input switching. UGLI characterises the cells again with ngspice on the kit's own transistor netlists, writes its own single-input Liberty, and then sweeps the skew between switching inputs to find where the real output time leaves the window that static timing composes from the single-input delays. A slow-down beyond that window is a setup risk and a speed-up a hold risk. Each arc and edge gets a timing action (none, derate, or avoid on critical paths). Inputs that switch in opposite directions can leave a pulse on an output whose final value is unchanged, which static timing never sees. UGLI sweeps these hazards too, finds where runts and full pulses begin, and flags an event whose runts begin within 20 ps of arrival spread from simultaneous arrival (the glitch verdict).

The default job covers sg13g2_nand3_1, sg13g2_nor3_2 and sg13g2_o21ai_1 at typ_1p20V_25C (`mos_tt`, 1.20 V, 25 °C). The four reconvergent merges of sg13g2_o21ai_1 are not swept yet. The design and its definitions are in `doc/design.rst`, and `signoff/pending` lists every part that is not built yet.

## Commands

Both commands do all the set-up themselves on a fresh machine (a Python environment in `.venv`).

| command | what it does |
|---|---|
| `tools/run` | the main job on its embedded default: the own Liberty `build/lib/ugli_typ_1p20V_25C.lib`, the skew sweeps of every merge and hazard event under `build/mis/`, the unseen-skew bench on every sweep, and one report a cell, `reports/typ_1p20V_25C/CELL.md` |
| `tools/test` | the tests: pytest, a fresh Liberty of the signed-off cells, the CI sample of skew sweeps, and `signoff run signoff/ugli.toml` |

`tools/run --jobs N` sets the number of ngspice workers (default: the core count). Each worker keeps one ngspice running and simulates each fixture as its own analysis. Results are cached under `build/cache`, one entry a fixture, keyed by the fixture's own deck and every model, OSDI file and ngspice binary that it uses, so a second run only simulates what changed. `ugli deck KEY` writes a fixture's own deck, with the `.spiceinit` it needs, to run it alone with `ngspice -b`. Each stage also has its own subcommand (`ugli sis`, `ugli sweep`, `ugli pending`, `ugli deck`); `ugli --help` lists them. `--event NAME` sweeps that event in every cell of the job that has it, and `--cell` narrows the cells. A sweep narrowed with `--event` or `--condition` writes under `build/mis/CORNER/narrowed/CELL/`, in a folder named after its selection and a digest of its job, and never replaces the committed report. Every run stages its outputs and then puts the whole folder in place, so the files of two runs never stand side by side. A sweep's table depends on its event, condition and job alone, so a narrowed sweep takes exactly the points that the whole run took for it: each run writes `tables.csv` with every sweep's point count and digest, the whole run commits it beside the report, and `ugli sweep --expect-tables reports/CORNER/CELL.tables.csv` fails where a sweep took other points. CI sweeps its sample that way, one cell at a time, because a tables file holds one cell. A job file given with `--config` overlays `ugli/default.toml` and is checked key by key when it is read. Its `[verdict] max_input_slew_ps` sets the largest input slew of your design, over which the overall action of each arc is judged (default: the kit Liberty's `default_max_transition`). The report also gives the action at every swept condition.

Every sweep also predicts its output time at skews it never simulated, drawn from `[unseen] seed` before the first deck runs, and writes them to `predictions.json`. A hazard sweep writes `hazards.json` with the pulse type at seeded skews, the width of full pulses and every onset it reports. The signoff bench `benches/unseen.py` simulates those skews in decks of its own and judges each prediction against 5 % of the shift or 2 ps, each hazard type exactly, each full-pulse width against 5 % or 2 ps, and each onset by bisecting it again to 0.25 ps, within 2 ps. Each cell has its own bench entry in `signoff/ugli.toml` (`unseen_nand3_1` and so on), because signoff gives a bench the netlist of its cell alone, and `benches/unseen.py --cell CELL` judges that cell's files only. `tools/run` runs each through `signoff sim signoff/ugli.toml BENCH` and then sweeps once more from the cache (`ugli sweep --require-judged`), which simulates nothing, puts the bench's worst ratio of every sweep into the reports, and fails where a table misses. An event whose table misses goes into `[unseen] left_out` and onto `signoff/pending` until it passes.

## Tools

The project needs these on the machine: ngspice 45 with the kit's OSDI models, the ihp-sg13g2 kit under `$PDK_ROOT`, OpenSTA (`sta`), Yosys, and `signoff`, the sign-off command that judges the Liberty against fresh ngspice runs. Only a last line `SIGNOFF PASS` from `signoff run signoff/ugli.toml` is signed off. `signoff/ugli.limits.toml` is a locked copy of the specification's limits and must not be edited.

## Results

Figures in this repository name the run that made them. The committed Liberty sample `liberty/ugli_typ_1p20V_25C.lib` and the cell reports under `reports/` carry their command in their header.
