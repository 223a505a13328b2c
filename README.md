# degrade-correlator

degrade-correlator measures the minimum pulse widths of IHP SG13G2 sequential cells, the recovery and removal of their asynchronous set and reset pins and the setup and hold of their data and enable pins with ngspice, together with the delay and transition tables and pin capacitances that static timing needs on a clock path, and writes them to Liberty, one library per corner, for OpenSTA and Yosys. Integrators of register-file macros use the libraries to show that the clock is still wide enough, high and low, when it reaches the macro's flops and latches. Release 1 covers sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_sdfbbp_1, the clock gate sg13g2_slgcp_1 and the clock-tree cells sg13g2_buf_4 and sg13g2_inv_2 at the typ, slow and fast corners. The first step of release 2 times small clock trees of these cells with OpenSTA at each corner and reports every pulse-width check at their flops, latches and clock gates. The high width of CLK of the clock gate sg13g2_slgcp_1 passes its pulse to GCLK, so it is a table over the slew of CLK and the load on GCLK (`related_output_pin : "GCLK"`), which OpenSTA reads at the load of the GCLK net. Setup and hold are written for D of sg13g2_dlhq_1 and GATE of sg13g2_slgcp_1, which also gives OpenSTA the widths of GATE of sg13g2_dlhq_1 and, in a run with `set_disable_timing -from CLK -to GCLK` on each gate, CLK of sg13g2_slgcp_1 (it reports 0 on a pin that no other check relates to). A plain run reports no check on a gate's own CLK, so a design with clock gates is timed both ways, as `correlate` does. Each width holds with the other phase long. A clock whose high and low phases both sit near their widths loses captures in the flops, and the libraries carry no `min_period`, so OpenSTA does not check it. `signoff/pending` lists what is not built yet, the setup and hold of the other data pins among it.

## Set-up and use

Two commands do all the set-up. Each makes a virtual environment in `.venv` from `requirements.txt` on its first run.

| Command | What it does |
| --- | --- |
| `make run` | the main job on its embedded default: characterises the pulse width, the delays and the setup of a rising D of sg13g2_dlhq_1 at typ into `build/run/results/`, takes the cell's other three setup and hold tables from `results/`, and writes `build/run/liberty/sg13g2_dc_typ.lib` (`doc/method.md`, "The main job and CI on two cores") |
| `make test` | what CI runs: the unit tests (OpenSTA timing a small clock path on each written library among them), the libraries rewritten from `results/` and compared with `liberty/`, the pulse width and delays of sg13g2_dlhq_1 characterised afresh at three corners and the setup of its rising D at typ, the proof on one unseen point in the last interval of every arc of all eight cells at three corners, except arcs the committed proof left out, OpenSTA's pulse-width checks on the fixed clock trees at three corners compared with `reports/paths/`, the pending list, and `signoff run signoff/degrade.toml` |

Both need `PDK_ROOT` to point at the folder holding `ihp-sg13g2` (`/opt/pdk` on our machines). The project sets `PDK=ihp-sg13g2` for every ngspice run itself, whatever the environment says.

Characterisation prints its progress as the searches of each cell, corner and round finish, and the proof prints each of its jobs as it ends. A refusal is one line naming what was wrong and where, with a non-zero exit, and it leaves the results, libraries and reports of the call as they were. Give `--debug` to `python -m degrade_correlator` to see the traceback instead. Ctrl-C or SIGTERM stops a command at once, with its workers and their ngspice runs, and also leaves its results, libraries and reports as they were.

The full characterisation of the eight cells at three corners is `make library`. Its longest session is sg13g2_sdfbbp_1 at slow, which ran 164 minutes in the bench of cd788c3 on a faster machine than ours. On ours a transient takes about twice as long, and the session runs for hours even with the search of this commit (`doc/method.md`, "The search's cost"). The constraints of sg13g2_slgcp_1, whose high width is searched over the load on GCLK, took 139 to 152 minutes a corner on ours (`doc/method.md`, "Load index of the clock gate's high width").

## Commands

`python -m degrade_correlator` has these commands, and each takes `--help`.

| Command | What it does |
| --- | --- |
| `characterise` | pulse widths, recovery and removal and pin capacitances (`--parts constraints`, into `CORNER/CELL.json`), delay and transition tables (`--parts delay`, into `CORNER/CELL.delay.json`) and setup and hold (`--parts checks`, into `CORNER/CELL.checks.json`, narrowed to some tables by `--arcs`) of the given cells and corners, into a results folder, each part in sessions of its own |
| `kit-rest` | the kit's Liberty of a corner without the cells our libraries define, for a design that uses both |
| `join-checks` | one `CELL.checks.json` from the files of sessions that each searched some of a cell's setup and hold tables at one corner |
| `write-lib` | one Liberty library per corner from results folders, leaving out the arcs that the proof report shows missing their bound |
| `prove` | direct searches and delay runs at points the tables never used, into a proof report, narrowed by `--parts` and `--arcs` |
| `check-lib` | direct searches against one `min_pulse_width` table of a written library at the given slews, and for a table over slew and load at the given loads (`--loads`, one per slew) |
| `levels` | the high and low widths of each clock pin of a cell at every corner, into `reports/levels-CELL.csv`, with the `check-lib` command for the point where they differ most; it refuses a pin whose table runs over a load |
| `pending` | prints `signoff/pending` and refuses an accuracy row on it |
| `bench` | characterisation with an empty cache, timed per session |
| `differences` | compares every table point of two results folders, and fails on a point beyond its resolution or a table that one side lacks |
| `quiet` | recovery and removal of a cell at the kit's smallest slews at several quiet times before the tested edges, on 0.01 ps brackets, and the least quiet time from which every arc stays within a tenth of the resolution |
| `report` | error histograms per cell and corner, against our direct runs and against the shipped tables, into `reports/histograms/` and `reports/histograms.csv` |
| `correlate` | times the fixed clock trees with OpenSTA at the given corners, six runs per tree and corner, and writes one row per sink pin and pulse level into `CORNER.csv` of its `--out` folder; a sink whose pulse-width arc the library lacks fails, unless `signoff/pending` names that arc (`arcs:CELL/CORNER/ARC`), and is then timed from its arrivals alone |

`write-lib` takes its results from one or more folders of `CORNER/CELL.json` and `CORNER/CELL.delay.json`, and every cell needs both. A cell with setup and hold arcs also needs each of its tables in a `CORNER/CELL.checks.json` of some entry, and each table comes from the first entry that holds it, so the CI sample's one setup table stands beside the committed others. An entry `FOLDER:CELL,CELL` takes the listed cells from that folder at every corner asked, a plain `FOLDER` takes every cell it holds, and the first entry that holds a cell gives it. A missing folder, cell or corner fails, so the CI sample's constraint and delay files can never fall back on the committed results. The one exception is a cell that `signoff/pending` lists as not present at a corner by a row naming both (`degrade:liberty:CELL/CORNER/present`, no wildcard): when its results file is missing there, `write-lib` leaves it out of that library and `prove` skips it, and both say so. The proof reports given to `write-lib` (`reports/proof.csv` of the last full run, `reports/proof-added.csv` of the arcs added since and `reports/proof-load.csv` of the clock gate's high width, remade over the load on GCLK) must together hold a row for every arc being written, and no point twice, and an arc it shows missing is left out only when `signoff/pending` names it (`arcs:CELL/CORNER/ARC`). Both commands refuse a pending list that holds an accuracy row.

## Our library beside the kit's

Our libraries hold only the eight cells above. A design that also uses other SG13G2 cells reads our library and a copy of the kit's library of the same corner without our eight cells, which `kit-rest` writes:

```
python -m degrade_correlator kit-rest --corner typ --out /tmp/sg13g2_kit_rest_typ.lib
```

```tcl
read_liberty liberty/sg13g2_dc_typ.lib
read_liberty /tmp/sg13g2_kit_rest_typ.lib
```

Each cell then has one definition: ours carry our pulse widths, recovery and removal, setup and hold, delays and pin capacitances, and every other cell takes the kit's tables. Reading the kit's whole library as well does not work. With ours read first, OpenSTA 3.1 linked our latch from our library but timed its setup with the kit's table, and it printed warnings 1110 and 1111 for every port and timing group in which the two definitions differ. `tests/test_mixed_libraries.py` times a kit flop and a kit NAND gate into our latch sg13g2_dlhq_1 with the two libraries above, and checks that OpenSTA prints no warning, that the kit's two cells link from the kit's copy and the latch from ours, and that the setup and hold at the latch's D are our tables at the slews that OpenSTA prints. Our other cells carry no setup or hold of their data pins yet, so a design has no data checks at them. Both libraries read slews from 20 % to 80 % of the supply (doc/method.md, "Slew window"), so a slew that a kit cell hands one of ours means the same in our tables.

## Tools the project needs

| Tool | Use |
| --- | --- |
| Python 3.11 and make | the package, its tests and the targets above |
| ngspice 45 | every simulation |
| OpenSTA 3.1 (`sta`) | the pulse-width checks of the clock trees, and reading the written libraries in the tests |
| Yosys | reading the libraries and mapping a small design in the tests |
| `signoff` | the project's sign-off, run whole by `make test` |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/degrade.toml` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which CI prints. The sign-off also plants the faults of `tests/faults/` in a copy of the project and must see each caught. The Python packages in `requirements.txt` are all served by PyPI.

## Other targets

| Target | What it does |
| --- | --- |
| `make library` | characterises the eight cells at three corners into `results/`, proves every interval of every table into `reports/proof.csv`, and writes `liberty/` |
| `make report` | runs the sign-off's kit comparison (`signoff run signoff/degrade.toml --only reference`) and draws the histograms from it and from `reports/proof.csv` |
| `make paths` | times the fixed clock trees at three corners with OpenSTA into `reports/paths/CORNER.csv` (`doc/method.md`, "Clock trees") |
| `make bench` | characterises the constraints of the six sequential cells at three corners with an empty cache and prints transients per search by kind of search and phase, how far the predictions landed, seconds per transient, peak size and the longest session per corner, beside the figures of cd788c3 |
| `make unit` | the unit tests alone |

The method, its figures and the runs that made them are in `doc/method.md`. The review findings and the tests that cover them are in `doc/design_review.rst`.

## Layout

| Path | Contents |
| --- | --- |
| `degrade_correlator/` | the package: kit access, cell plans, stimulus, search, characterisation, delay tables, capacitance, cache, Liberty writer, proof, written-library check, histograms |
| `degrade_correlator/decks/` | ngspice deck templates |
| `degrade_correlator/paths/` | clock trees: the tree generator, the SPEF and SDC writers, the OpenSTA runs and their reader |
| `degrade_correlator/tcl/` | OpenSTA scripts and the template of the pulse-width runs |
| `results/` | measured values per corner and cell, with binding criteria and trial counts, written by `make library` |
| `liberty/` | the libraries, generated from `results/` |
| `reports/` | the proof report, the histograms and their table, the high and low widths of sg13g2_dfrbp_2, the note on the planted faults, and the clock trees' checks per corner in `paths/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, `tests/cases/` for inputs we write, `tests/fixtures/` for files from elsewhere, `tests/faults/` for the planted faults |
| `doc/` | method notes and the review table |
