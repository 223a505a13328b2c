# Pulse-width method

We measure the minimum pulse width of each clock, enable and asynchronous pin of the SG13G2 sequential cells with ngspice, and write it to Liberty as `min_pulse_width` tables next to the pins' capacitances. This note covers release 1 as built so far, with sg13g2_dlhq_1 (GATE high) and sg13g2_dfrbp_2 (CLK high and low, RESET_B low) at three corners.

## Kit and corners

Every deck loads the devices from the kit's `cornerMOSlv.lib` and runs in its own folder beside a copy of the kit's `.spiceinit`, with `PDK=ihp-sg13g2` set by the project. The characteriser includes a copy of the cell's own subcircuit taken from `sg13g2_stdcell.spice`, and the proof includes the kit's netlist itself.

| Corner | Device section | Shipped Liberty read for the header |
| --- | --- | --- |
| typ | mos_tt | sg13g2_stdcell_typ_1p20V_25C.lib |
| slow | mos_ss | sg13g2_stdcell_slow_1p08V_125C.lib |
| fast | mos_ff | sg13g2_stdcell_fast_1p32V_m40C.lib |

Supply, temperature, units, the 50 % delay thresholds, the 20 % and 80 % slew thresholds and the kit's pulse-width slews (18.6 ps, 516.36 ps, 1.263 ns and 2.5074 ns) are all read from the shipped header of the corner. The output load is the smallest load of the kit's delay template, 1 fF.

## Stimulus

An edge is a straight ramp whose 20 % to 80 % time is the slew, so it lasts slew / 0.6. A pulse is two such ramps with the same slew, and its width is the time between their 50 % crossings. The search never tries a pulse narrower than its full ramp (31 ps at 18.6 ps), because such a pulse never reaches the rail. When the cell works at that full-swing width, we write it and record the criterion `input_swing`.

Before each pulse the cell's state is set by real writes through its own inputs, 500 ps apart, and never by `.ic`. Each trial checks that the outputs sit within 10 % of their old rail just before the pulse. The stimulus builder measures the width of every pulse it builds and refuses one that is off by more than 0.01 ps, and the deck measures each trial's pulse again in ngspice.

| Cell and pin | Cases searched | Side inputs |
| --- | --- | --- |
| sg13g2_dlhq_1 GATE high | Q rising, Q falling | none |
| sg13g2_dfrbp_2 CLK high | Q rising, Q falling | RESET_B high (`when : "RESET_B"`) |
| sg13g2_dfrbp_2 CLK low | Q rising, Q falling | RESET_B high (`when : "RESET_B"`) |
| sg13g2_dfrbp_2 RESET_B low | Q falling with CLK and D each low and high | none, as all four are searched |

The written width is the widest of the cases at each slew.

## Pass criteria

A trial passes when every output that must switch does all of the following, and the criterion that fails at the failing end of the final bracket is recorded with each width.

| Criterion | A trial fails it when |
| --- | --- |
| `no_switch` | the output is not on its new side of 50 % at the end of the settle window, five nominal delays after the pulse's last edge |
| `peak` | the output never reaches 90 % of the swing (10 % for a falling output) after the launching edge |
| `pushout` | the output's 50 % crossing comes more than 10 % later after the launching edge than in a wide reference trial of the same case and slew |

The pushout criterion answers case 4 of the second review. Without it a capture at the edge of metastability passes with a late output. In `test_late_capture_fails_on_pushout_alone` the falling write of sg13g2_dlhq_1 at typ and 18.6 ps captures at 51 ps, with Q falling 248.1 ps after GATE opens against 149.8 ps for a wide pulse. The launching edge is the opening edge of the pulse, except for the low pulse on CLK of a flop, where Q follows the closing (rising) edge.

## Search

All searches of one cell at one corner run in one ngspice process, on one thread (`set num_threads=1`). The process loads the cell's circuit once and stays open in pipe mode (`ngspice -p`). Each round of searches is a block of control commands sent on its standard input, ending with an echo of a sentinel line, and the next round is sent once the output up to that sentinel has been read. A round holds one bisection per search, sets the width with `alterparam` and `reset`, and prints every trial with the figures it measured. We judge each trial again in Python from those figures and refuse the round when our verdict differs from the deck's. The circuit provides the input slots of every case of the cell, so the same circuit serves every round. Parameter names in `alterparam` are written in lower case, because ngspice folds the netlist's names but not a command read from its input.

1. A reference trial at the full-swing width plus two nominal delays gives each output's reference delay. It must pass.
2. A cold search brackets from the full-swing width to the reference width. A search that follows earlier points of its table takes a bracket of 5 % and 1 ps around their linear extrapolation, or around a prediction from the table, and widens it up to four times when both ends agree.
3. Bisection stops when the bracket is below 0.25 ps or 0.25 % of the bracket it started from, whichever is larger, and the passing end is written.

A trial that ngspice cannot finish, a measure that fails, a reference trial that fails or a search past its limits ends the session with an error, and so does a line of the round's output that reads as an ngspice error or a process that ends before the sentinel. No failed search is replaced by anything. A judged output that the cell never drives is an error too, never an `input_swing` pass (R13 in `doc/design_review.rst`).

Each round prints its progress as its searches finish, as the cell, the corner, the round and the searches done of all.

## Slew index

Each pulse-width table has its own slew index. It starts on the kit's four slews. Later rounds of the same session add points until the table holds half the proof's bound between every pair of neighbours.

1. The knee, where the full-swing width overtakes the cell's own width, lies in the interval whose lower end is the cell's own width and whose upper end is the full-swing width. We continue the cell's own width in a straight line from its last two points and probe where that line meets slew / 0.6. The probe is added to the index until the table's line across the knee interval misses that meeting point by less than half the bound.
2. Every other interval is probed at its middle. A midpoint that the table misses by more than half the bound is added, and one that it holds settles the interval.

Every probe is kept in the results file under `checks`, with its direct width, the table's value there and whether it was added. At most six rounds run, and an interval still unsettled after them is listed under `unsettled`.

## Pin capacitance

Each input is toggled once so that the cell's own inputs set its state, then ramped up and down at the kit's first slew, in every combination of static levels of the other inputs. The charge that the pin's source delivers over each ramp and 1 ns of settling, divided by the swing, is the capacitance. The written rise and fall figures are the means over the states. In `test_rc_delay_agrees_with_the_charge` a second simulation drives pin D of sg13g2_dlhq_1 through 10 MΩ and reads C from the 50 % delay, which agrees with the charge within 30 %.

## Cache

Each round is cached in `build/cache/` under the SHA-256 of the deck it runs in, the round's commands, the cell's own subcircuit, the path and bytes of every file ngspice opens (the `.lib` section followed through its includes, the copied `.spiceinit` and its OSDI files) and the ngspice version. A session whose rounds are all in the cache starts no process, and a round after a cached one starts the process then. The path of a file in the run folder is part of the key, so the same deck in another checkout is simulated again.

Each entry begins with a line holding the SHA-256 and the length of the output stored after it. An entry that is cut short, edited in place or has no such line is named on the terminal, discarded and simulated again.

## Liberty

`write-lib` builds `liberty/sg13g2_dc_CORNER.lib` from `results/` with liberty-parser's groups. The header takes its units, thresholds, nominal and operating conditions from the shipped header of the corner and adds a `voltage_map` for VDD and VSS. Each cell has its LEF area, `pg_pin` groups, input capacitances, output functions, its `ff` or `latch` group and one `min_pulse_width` timing group per pin and side condition, with `rise_constraint` for the high pulse and `fall_constraint` for the low one. Values are in ns. An arc that misses the proof's bound is left out, and `write-lib` refuses to leave one out that `signoff/pending` does not name.

Before it writes, `write-lib` refuses a results file that no characterisation could have written. Each slew index rises strictly, holds the kit's four slews and has two points or more. Each width lies at or above the full-swing width of its slew and at or below the wide reference trial that passed (the full-swing width plus two nominal delays), prints as a nonzero figure in ns, and is the widest case's width at its slew, with that case's criterion. The kit, device section, supply and temperature must be those of the corner being written. Every refusal names the file the user gave and the field. The proof report is read the same way, and its verdicts, allowances and errors are recomputed from each row's figures, so a row cannot keep an arc that missed.

## Proof

The proof searches directly, with the kit's netlist, at slews that no table point or probe used, and compares the widest case with the table's linear interpolation. Its bound is the specification's, 5 % or 2 ps whichever is larger, per arc. `make library` draws one slew in every interval of every table with seed 1, and `make test` draws three per arc, the last interval first and then intervals with an end below the knee. Either fails when an arc misses.

Every arc holds its bound at every corner in the proof of `make library` (`reports/proof.csv`). The worst error of each arc, table less direct search, is below, and every one is under half the bound.

| Arc | typ | slow | fast |
| --- | --- | --- | --- |
| sg13g2_dlhq_1 GATE high | +1.18 % | +0.73 % | +0.87 % |
| sg13g2_dfrbp_2 CLK high | +1.35 % | +1.02 % | +0.57 % |
| sg13g2_dfrbp_2 CLK low | +2.26 % | +1.46 % | +1.74 % |
| sg13g2_dfrbp_2 RESET_B low | +0.18 % | +0.41 % | +0.20 % |

## Results

The widths at the kit's smallest slew, 18.6 ps, are below with the shipped tables' values beside them, both in ps, as the sign-off's kit comparison of `signoff run signoff/degrade.toml` lists them (`build/signoff/degrade/models/reference.CORNER.csv`). From 516 ps on both sit on the full-swing width. The median error against the shipped tables over all entries is 1.0 % at each corner, against the goal of 25 %.

| Arc | typ | typ kit | slow | slow kit | fast | fast kit |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dlhq_1 GATE high | 76.3 | 79.8 | 122.3 | 121.5 | 50.7 | 54.2 |
| sg13g2_dfrbp_2 CLK high | 143.6 | 137.5 | 225.8 | 214.4 | 93.6 | 89.4 |
| sg13g2_dfrbp_2 CLK low | 152.2 | 131.1 | 243.1 | 214.4 | 93.6 | 86.2 |
| sg13g2_dfrbp_2 RESET_B low | 113.5 | 115.1 | 172.4 | 172.7 | 76.0 | 76.6 |

The knee sits between 33 ps (sg13g2_dlhq_1 at fast) and 211 ps (RESET_B at slow). The low width of the CLK of sg13g2_dfrbp_2 stays flat with slew, so its knee is at 0.6 times its width, and the knee point there lands on the full-swing width.

## Comparison with the sign-off

We ran `signoff run` (signoff 1.6c) on a trial configuration that includes our locked limits and holds only sg13g2_dlhq_1, taken from our libraries with its first GATE width set to 42 ps and then to 50 ps. The sign-off re-simulates a pulse 6 ps wider than the table, measured between 50 % crossings as ours is, and judges the function alone. It failed the 42 ps table at 48 ps from D=0 GATE=0 Q=1 and passed the 50 ps table at 56 ps. Its deck (`arcs1-0.sp` in `build/signoff/trial/models/sg13g2_dlhq_1/typ/`) steps at up to 105 ps with `reltol=1e-3`.

Our bench agrees on that case. In `test_bench_agrees_with_the_signoff_pulse_case` the falling write fails at 47.29 ps with `no_switch` and captures at 55.29 ps, and in `test_plain_latch_deck_fails_at_50_and_works_at_52_ps` a plain deck fails at 50 ps and works at 52 ps. With the pushout criterion the falling write needs 55.92 ps, and the rising write binds the written width at 76.31 ps. The sign-off's run of `signoff/degrade.toml` finds the cell working at 82.31 ps and disturbed at 53.42 ps at typ.

## Budgets

`make bench` characterised both cells at three corners with an empty cache on 8 cores, on commit 8fd6ff0. A search took 4.1 to 5.2 transients on average, against the plan's 7, because points on the full-swing width need only the reference trial and one more. Each job ran one ngspice process through its four rounds, and no process grew past 68.5 MB, against the plan's 100 MB.

| Cell | Corner | Searches | Transients | Transients per search | Seconds per transient | Job, all rounds (s) | Peak size (MB) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dlhq_1 | typ | 22 | 98 | 4.45 | 0.229 | 25 | 68.1 |
| sg13g2_dlhq_1 | slow | 26 | 136 | 5.23 | 0.231 | 34 | 68.3 |
| sg13g2_dlhq_1 | fast | 22 | 91 | 4.14 | 0.228 | 23 | 68.4 |
| sg13g2_dfrbp_2 | typ | 84 | 387 | 4.61 | 0.415 | 168 | 68.3 |
| sg13g2_dfrbp_2 | slow | 84 | 406 | 4.83 | 0.477 | 202 | 68.4 |
| sg13g2_dfrbp_2 | fast | 84 | 378 | 4.50 | 0.391 | 156 | 68.5 |

The longest job, sg13g2_dfrbp_2 at slow, sets the library's time at 202 s. Searches and transients are the same as when each round started a process of its own, and the `make library` run whose results that commit holds wrote the same widths as before to the last digit. The CI sample is sg13g2_dlhq_1 at three corners in three sessions. These are the step times of `.ci/run` on clean clones of commit 8fd6ff0 with an empty HOME, once on 8 cores and once under `taskset -c 0,1`.

| CI step | 8 cores | 2 cores |
| --- | --- | --- |
| unit tests | 65 s | 62 s |
| sample characterisation | 35 s | 41 s |
| proof sample, 36 points | 52 s | 81 s |
| signoff run | 5 s | 13 s |
| whole run, with the installation | 3 min 30 s | 4 min 8 s |
