# Pulse-width, recovery, removal, setup and hold method

We measure the minimum pulse width of each clock, enable and asynchronous pin of the SG13G2 sequential cells with ngspice, and the recovery and removal of each asynchronous set and reset pin against its clock or enable. We write them to Liberty as `min_pulse_width`, `recovery_rising` and `removal_rising` tables next to the pins' capacitances. This note covers release 1, six cells at three corners.

## Kit and corners

Every deck loads the devices from the kit's `cornerMOSlv.lib` and runs in its own folder beside a copy of the kit's `.spiceinit`, with `PDK=ihp-sg13g2` set by the project. The characteriser includes a copy of the cell's own subcircuit taken from `sg13g2_stdcell.spice`, and the proof includes the kit's netlist itself.

| Corner | Device section | Shipped Liberty read for the header |
| --- | --- | --- |
| typ | mos_tt | sg13g2_stdcell_typ_1p20V_25C.lib |
| slow | mos_ss | sg13g2_stdcell_slow_1p08V_125C.lib |
| fast | mos_ff | sg13g2_stdcell_fast_1p32V_m40C.lib |

Supply, temperature, units, the 50 % delay thresholds, the 20 % and 80 % slew thresholds and the kit's pulse-width slews (18.6 ps, 516.36 ps, 1.263 ns and 2.5074 ns) are all read from the shipped header of the corner. The output load is the smallest load of the kit's delay template, 1 fF, except in the table of CLK high of the clock gate, which runs over the load on GCLK ("Load index of the clock gate's high width").

## Cells and cases

The plan of each cell in `degrade_correlator/cells.py` names its arcs, the cases searched for each arc and the side inputs held during them, which are written to Liberty as `when` and `sdf_cond`. A clock gets a high and a low pulse, and an enable or an asynchronous pin its active level only.

| Cell and pin | Cases searched | Side inputs (`when`) |
| --- | --- | --- |
| sg13g2_dlhq_1 GATE high | Q rising, Q falling | none |
| sg13g2_dfrbp_2 CLK high and low | Q rising, Q falling | RESET_B high |
| sg13g2_dfrbp_2 RESET_B low | Q falling with CLK and D each low and high | none, as all four are searched |
| sg13g2_dfrbpq_1 CLK high and low | Q rising, Q falling | RESET_B high |
| sg13g2_dfrbpq_1 RESET_B low | Q falling with CLK and D each low and high | none |
| sg13g2_dllrq_1 GATE_N low | Q rising, Q falling | RESET_B high |
| sg13g2_dllrq_1 RESET_B low | Q falling from a closed latch holding 1, with D low and high | GATE_N high |
| sg13g2_sdfbbp_1 CLK high and low | Q rising, Q falling | RESET_B and SET_B high, SCE and SCD low |
| sg13g2_sdfbbp_1 RESET_B low | Q falling with CLK and D each low and high | SET_B high, SCE and SCD low |
| sg13g2_sdfbbp_1 SET_B low | Q rising with CLK and D each low and high | RESET_B high, SCE and SCD low |
| sg13g2_slgcp_1 CLK high, over the load on GCLK | GCLK_pulse | GATE high, SCE low |
| sg13g2_slgcp_1 CLK low | GCLK_enabled, GCLK_quiet | SCE low |

Recovery and removal are timed from the release of the set or reset pin to the rising edge of the related pin, which is CLK of a flop and GATE_N of sg13g2_dllrq_1, where the rising edge closes the latch. Each arc has one case. D is written first to the value that the related edge would capture, so a recovery trial passes when that value is captured and a removal trial passes when the outputs keep their forced value.

| Cell and pin | Related edge | D | Side inputs (`when`) |
| --- | --- | --- | --- |
| sg13g2_dfrbp_2 RESET_B | CLK rising | high | none |
| sg13g2_dfrbpq_1 RESET_B | CLK rising | high | none |
| sg13g2_dllrq_1 RESET_B | GATE_N rising, from an open latch | high | none |
| sg13g2_sdfbbp_1 RESET_B | CLK rising | high | SET_B high, SCE and SCD low |
| sg13g2_sdfbbp_1 SET_B | CLK rising | low | RESET_B high, SCE and SCD low |

We hold sg13g2_sdfbbp_1 in functional mode, with SCE and SCD low in every case, and write both into `when`. We take the "SCE low" of issue 3 as that held condition, not as a pulse-width arc on SCE. SCE is a data-like scan-enable pin with setup and hold against CLK, and the kit's shipped library has no pulse width on it.

The clock gate sg13g2_slgcp_1 has two arcs on CLK. A high CLK pulse with GATE high must pass to GCLK as a pulse. A low CLK pulse opens the enable latch, which must take the new GATE before CLK rises again. In GCLK_enabled, GATE went high, and GCLK rises at the closing edge. In GCLK_quiet, GATE went low, so GCLK falls with CLK and must then stay low. We search no high pulse with the gate disabled, because the latch is closed through that pulse and the case would pass at any width (R13 in `doc/design_review.rst`).

## Stimulus

An edge is a straight ramp whose 20 % to 80 % time is the slew, so it lasts slew / 0.6. A pulse is two such ramps with the same slew, and its width is the time between their 50 % crossings, so the widths hold for equal edges. OpenSTA reads a width at the slew of the closing edge, and where the opening edge is slower, as on a pin behind sg13g2_inv_2, whose rising output is slower than its falling one, the high widths fail the bound as OpenSTA reads them (`release2:sta-checks` in `signoff/pending`). The search never tries a pulse narrower than its full ramp (31 ps at 18.6 ps), because such a pulse never reaches the rail. When the cell works at that full-swing width, we write it and record the criterion `input_swing`.

Before each pulse the cell's state is set by real writes through its own inputs, 500 ps apart, and never by `.ic`. Each trial checks that the outputs sit within 10 % of their old rail just before the pulse. The stimulus builder measures every pulse it builds at a fixed width and refuses one that is off by more than 0.01 ps, and the deck measures the pulse of every trial in ngspice and ends the search on the same limit. The written width is the widest of the cases at each slew.

A recovery or removal trial starts the same way. The set or reset pin is pulled low and D is written, and then come the release edge of the pin and the rising related edge, each a ramp at its own slew, the constrained and the related slew of the table. The skew is the time between their 50 % crossings. It is signed so that a larger skew always passes, positive when the release comes first for recovery and when the related edge comes first for removal. The deck measures the skew of every trial in ngspice, and a skew off by more than 0.01 ps ends the search with an error.

## Pass criteria

A trial passes when every judged output does all that its role asks, and the criterion that fails at the failing end of the final bracket is recorded with each value.

| Criterion | A trial fails it when |
| --- | --- |
| `no_switch` | the output is not on the side of 50 % that its case asks for at the end of the settle window, five nominal delays after the last tested edge |
| `peak` | the output never reaches 90 % of the swing (10 % for a falling output) after the launching edge |
| `pushout` | the output's 50 % crossing comes more than 10 % later after the launching edge than in a wide reference trial of the same case and slews |
| `glitch` | an output that must stay on a rail leaves it by more than 10 % of the swing |

Each judged output has a role, and the role sets which criteria apply.

| Role | Outputs | Criteria |
| --- | --- | --- |
| switch | Q (and Q_N where the cell has it) in every pulse-width case and in recovery, GCLK in GCLK_enabled | `no_switch`, `peak`, `pushout` |
| switch, then stay | GCLK in GCLK_quiet | as switch, and `glitch` from the time GCLK first comes within 10 % of its low rail |
| pulse | GCLK in GCLK_pulse | `peak` at 90 %, `pushout` on its rising crossing, and `no_switch` on being back below 50 % at the end |
| quiet | Q (and Q_N) in removal | `no_switch` on the forced value, and `glitch` from just before the first of the two edges |

The first failing criterion is recorded in the order of the first table. The pushout criterion answers case 4 of the second review. Without it a capture at the edge of metastability passes with a late output. In `test_late_capture_fails_on_pushout_alone` the falling write of sg13g2_dlhq_1 at typ and 18.6 ps captures at 51 ps, with Q falling 248.1 ps after GATE opens against 149.8 ps for a wide pulse. The launching edge is the opening edge of the pulse, except for the low pulse on CLK of a flop and GCLK_enabled, where the output follows the closing (rising) edge. For recovery it is the related edge of a flop and the release edge of sg13g2_dllrq_1, whose open latch passes D as soon as the reset lets go.

The glitch criterion answers case 2 of the second review. In `test_quiet_gclk_in_ngspice_fails_narrow_and_passes_wide` a low CLK pulse of 80 ps in GCLK_quiet at typ and 18.6 ps lets GCLK fall and come back, because the enable latch had no time to take GATE low, and at 150 ps GCLK stays low.

## Search

All searches of one cell at one corner run in one ngspice process, on one thread (`set num_threads=1`). The process loads the cell's circuit once and stays open in pipe mode (`ngspice -p`). Each round of searches is a block of control commands sent on its standard input, ending with an echo of a sentinel line, and the next round is sent once the output up to that sentinel has been read. A round holds one bisection per search, sets each source's piecewise-linear vector for the trial's width or skew with `alter`, so that the circuit is parsed only once, and prints every trial with the figures it measured. We judge each trial again in Python from those figures and refuse the round when our verdict differs from the deck's. The circuit provides the input slots of every case of the cell, recovery and removal included, so the same circuit serves every round. The source names in `alter` are written in lower case, because ngspice folds the netlist's names but not a command read from its input.

Each round first measures the nominal delay, from a wide pulse of the cell's first case with a switching output at the kit's smallest slew. It sets the settle window and the skew bracket of that round. A round with searches at other loads on GCLK measures it again at each of those loads, and a search at a load sets that load on GCLK with `alter` and takes the nominal delay of its load for its window and its reference trial. Every other search of the cell sets GCLK back to 1 fF.

A trial runs until three nominal delays after its last tested edge, the settle window. Before an arc takes this window, the first round checks it. The final brackets of the arc's searches at the kit's smallest slew (on both indexes of a recovery or removal arc) are run again in full at a 1 ps step, once with the window of three nominal delays and once with five, and the arc keeps the short window only when every end gives the same outcome in both. Otherwise its first round is searched again with five nominal delays, which it keeps. The largest slews are not checked, because a 1 ps step over their transients of 10 to 20 ns costs more than the short window saves, and the window follows the last tested edge whatever its slew. The results file holds each arc's window and its checks under `settle_window`, with whether the 1 ps runs gave the outcomes the bracket was searched with (`as_searched`).

A pulse-width search runs as follows.

1. A reference trial at the full-swing width plus two nominal delays gives each output's reference delay. It must pass. CLK high of the clock gate takes four, because at 300 fF on GCLK it needs more than twice the nominal delay there.
2. A cold search brackets from the full-swing width to the reference width. A search that follows earlier points of its table takes a bracket of 0.5 ps on either side of their linear extrapolation, or of a prediction from the table. When both ends agree the bracket widens away from them, each time twice as wide as the bracket before, up to ten times.
3. Inside the final bracket each trial is a secant step where both ends carry a pushout margin, and a halving where they do not (see below). The search stops when the bracket is below 0.25 ps or 0.25 % of the bracket it started from, whichever is larger, and the passing end is written.

The secant works on the pushout criterion. For a trial whose outputs all switched on time or late, and which passes every other criterion, the excess is the largest delay over its reference delay less one. The trial fails on pushout when the excess passes 0.1. Near the root the delay rises roughly exponentially as the width or skew shrinks, so we take the secant on the logarithm of the excess against the logarithm of 0.1, which is close to a straight line there. A plain regula falsi on a curve that bends this way keeps landing on the passing side, so we use the Illinois weighting: when the same end moves twice in a row, the margin kept at the other end is halved. A step that lands within one resolution of an end is moved to 0.95 resolutions from it, so that one trial closes the bracket when the estimate was right. An end whose output did not switch, failed another criterion, or whose delay is still at or below its reference carries no margin, and then the step is a halving. The output delay first drops and then rises as the skew shrinks, so secant steps start only where the passing end's delay is already above its reference (R15). Every trial is still judged again in Python, and the written value is the passing end of a final bracket no wider than the resolution, with both ends simulated.

We judge every trial again from the figures it printed, and a trial whose figure lies on its limit within a relative 1e-9 takes the deck's verdict, since ngspice reads the printed digits into a number that can differ from ours in the last bit. A delay of Q_N of sg13g2_dfrbp_2 at slow printed as 5.2294E-10 against a reference of 4.754E-10 was a pass to us and a fail to the deck, and such ties ended two sessions of the library run, our scratch remake of SET_B recovery of sg13g2_sdfbbp_1 at typ, and earlier the session of sg13g2_sdfbbp_1 at slow. Any other disagreement still ends the session.

A round whose transient stops with a time step too small runs once more with every step at seven eighths of its own, as a delay round does, and a second stop is an error (H2 in `doc/design_review.rst`). A trial that ngspice cannot finish otherwise, a measure that fails, a reference trial that fails or a search past its limits ends the session with an error, and so does a line of the round's output that reads as an ngspice error or a process that ends before the sentinel. No failed search is replaced by anything. A judged output that the cell never drives is an error too, never an `input_swing` pass (R13).

Each round prints its progress as its searches finish, as the cell, the corner, the round and the searches done of all. `characterise` starts the cells with the most tables first, counting a recovery or removal table as four pulse-width tables, so sg13g2_sdfbbp_1 starts at once.

### The shared stretch

Every trial of a search repeats the same writes and quiet time before its tested edges, and two thirds of a trial's Newton iterations fall there. A search therefore runs that stretch once, up to 20 ps before the earliest tested edge of the bracket it searches, and starts its other trials there. At the stretch's end the session writes the voltage of every output and internal net of the cell as `.ic` lines to `stretch.ic`, and loads `tail.sp`, the session's circuit with that file included, as a second circuit. A resumed trial sets that circuit's sources shifted by the stretch's end and runs only the tail, and ngspice solves the nodes inside the device models around the given voltages. A width search opens at the same time at every trial, so one stretch serves all its trials, and the width searches of one case share it, since their writes agree. The earliest edge of a recovery or removal search moves with the skew, so its stretch ends before both edges of every skew in the bracket, and a widening past that edge runs a new stretch. The cache key of a round holds the session's deck, the tail deck and the round's commands, which include the stretch's end, but never the voltages written during the run.

A resumed trial is not bit for bit the full one, so some trials run in full in the session's own circuit: the reference trial of a recovery or removal search, the trial at the full-swing width, and every trial that can close the final bracket whatever its outcome. Once the bracket is closed, an end not yet run in full is run again in full. A full run that flips that end's outcome moves the bracket by 0.99 of the resolution at a time in full runs until it closes again. The written value is therefore the passing end of a final bracket whose two ends are full transients, and the reader refuses a result whose ends lack a full run or whose full runs at one end disagree. Each trial line says whether it ran in full and where it began.

Every transient of a search stops on the 1 ps grid of the print step, the stretch rounded down and a trial's stop rounded up. Once trials stopped reusing a freshly parsed circuit, ngspice ended three sessions of the library run with "timestep too small" at the last point of a transient that stopped off that grid: a stretch of RESET_B removal of sg13g2_dllrq_1 at fast at 6,808.4985 ps, a stretch of sg13g2_dfrbpq_1 at typ, and a full trial of RESET_B recovery of sg13g2_dfrbpq_1 at slow at 11,886.4 ps after its search's stretch. Each case failed again alone, and passed on the grid (`test_stretch_that_ended_off_the_print_grid_now_ends_on_it`, `test_full_trial_that_stopped_off_the_print_grid_now_stops_on_it`).

We measured two ways of keeping the state on one search of each kind of sg13g2_sdfbbp_1 at typ, with scratch decks around the session deck of aaab195 (which this step leaves as it was), against the full run of the same trial: ngspice's snapshot (`snsave` at the stretch's end, then `remcirc`, `snload` and `resume` for each trial, since `snload` refuses while a circuit is loaded), and the node voltages as `.ic` without `uic`. The snapshot moved the judged crossing of Q by 0.15 to 0.24 ps, and the voltages moved it by less than the printed resolution of the crossing (0.001 ps at 2 ns, 0.01 ps at 19 ns), so we use the voltages. The snapshot also parses the circuit again for every trial.

| Search | Snapshot, trials (ps) | Crossing moved | Node voltages, trials (ps) | Crossing moved |
| --- | --- | --- | --- | --- |
| CLK high, Q_rise, 18.6 ps | 99.0, 99.5, 100.0 | +0.24 ps | 99.0, 100.0 | 0.000 ps |
| RESET_B recovery, D1_capture, 18.6 ps on both pins | 74.0, 74.5, 75.0 | +0.15 ps | 74.0 | 0.000 ps |
| RESET_B recovery, D1_capture, 2,507 ps on both pins | 156.5 to 158.0, four | -0.21 ps | 156.5 | 0.00 ps |

### Recovery and removal

A recovery or removal search bisects the signed skew. Its cold bracket runs from minus to plus the span, where the span is both full ramps plus three nominal delays, so it covers both signs and has no floor. Both ends are simulated first, the upper end as the reference trial and then the lower end. The upper end must pass and the lower end must fail. A bracket whose ends agree ends the search with an error, which the deck prints as `ends=pass`, `reference=fails` or `ends=fail`, and never gives a value. Bisection stops at a bracket of 0.5 ps, an absolute step because the proof's bound on these arcs is absolute, and the passing end is written.

A search with a prediction takes a bracket of 1 ps on either side of it, cut at the span, and widens it as a pulse-width search does. Inside the final bracket the steps are secant steps or halvings as above. The stop rule is 0.5 ps at any bracket width, so a cold bracket of 2,769 ps such as the first point of RESET_B recovery of sg13g2_sdfbbp_1 at slow still ends at 0.5 ps and not at 0.25 % of its width (R18). A recovery search still runs its reference trial first, because pushout compares its delay. A removal case has no delay to compare, so a removal search with a prediction skips the reference trial.

The worst case at a point is the largest skew, since a larger skew always passes.

The quiet time runs from 500 ps after the last write to the related edge. It is 2,193 ps at the kit's smallest slews, the room the cold bracket needs, and longer where the slews are. We judged it on sg13g2_sdfbbp_1 at typ, at both pins' smallest slews, with one search of 0.01 ps resolution in full runs per arc and quiet time (`python -m degrade_correlator quiet`, on the code of 3350c8a, which wrote `reports/quiet.csv` in 242 s). The rule was to lengthen the quiet time until the value moved by less than a tenth of the 0.5 ps resolution. Every arc moved in one direction at every step, by 0.22 to 0.31 ps for each doubling of the quiet time, from 2,193 ps to 40,000 ps in a longer scratch run of the same command (not committed), so no quiet time meets the rule and the study refuses to choose one. In a scratch transient per recovery arc with a 40,000 ps quiet time, which printed every internal net, the nets that drift sit between two transistors in series that are both off (net7, net8 and net14 while RESET_B is held, net11 and net12 while SET_B is held), and each moves by about 0.02 V for each doubling of the time, as a node that nothing drives does while it leaks. We keep 2,193 ps for the searches that build each table, which the table below prices. Recovery grows and removal shrinks with a longer hold, so every point of a recovery table is searched once more from the settled state of the held pin and the larger value is written ("The settled state" below). Every recovery value then holds for a set or reset pin released 2.2 ns or more after the cell's state was written, however long it was held, and every removal value for one held 2.2 ns or longer.

| Arc | 2,193 ps | 3,000 ps | 4,300 ps | 6,000 ps | 8,000 ps | 10,000 ps |
| --- | --- | --- | --- | --- | --- | --- |
| RESET_B recovery | 73.818 | 73.949 | 74.092 | 74.215 | 74.330 | 74.419 |
| RESET_B removal | -39.383 | -39.524 | -39.680 | -39.829 | -39.961 | -40.063 |
| SET_B recovery | 34.125 | 34.229 | 34.348 | 34.461 | 34.558 | 34.634 |
| SET_B removal | 29.893 | 29.784 | 29.659 | 29.542 | 29.448 | 29.370 |

### The settled state

A settled search runs the writes and the quiet time once, as the stretch of every search does, and hands the voltage of every output and internal net to ngspice as `.nodeset` instead of `.ic`. The operating point of the resumed circuit then starts from the written state and settles to the state that the held inputs keep, which is where a pin held for a long time leaves the cell. Every trial resumes from that point, the reference trial too, so pushout is judged against the settled cell's own delay, and the ends of the final bracket are resumed trials. A recovery or setup table takes each point and case from both searches and writes the larger, and the results name the search that gave it (`start`, with `written_ps` and `settled_ps` per case). Removal and hold shrink with the hold, so their tables keep the search after 2,193 ps. The proof searches each recovery and setup point from both states and compares the table with the larger.

We ran the settled round on the committed tables of the library run, one scratch job per cell and corner calling the same round as `characterise`, with each point predicted from its value after the writes. The CI sample's `D_setup_rise` of sg13g2_dlhq_1 at typ, run through `characterise`, gave the same table in every field. Over all recovery and setup points and cases, the settled search gave the larger value at the shares below, and the largest rise is D setup rise of sg13g2_dlhq_1 at the largest related slew at every corner.

| Corner | Points | Settled larger | Largest rise |
| --- | --- | --- | --- |
| typ | 706 | 522 | 12.36 ps |
| slow | 934 | 727 | 9.72 ps |
| fast | 759 | 539 | 8.89 ps |

The grid of a recovery or setup table is refined on the values after the writes, and the settled round comes after the refinement, so a settled value that raises a corner can leave the table missing between its grid lines. SET_B recovery of sg13g2_sdfbbp_1 at typ missed its proof so, by +5.00 ps at 988.499 / 811.62 ps. We added the middle of its constrained interval from 889.68 to 1263 ps as a line, at 1076.34 ps, with `results/add_line.py`, which builds the arc's table from the results file and runs the characteriser's own search at the line's 13 points, after the writes and from the settled state, in 26 searches. The two probes of an earlier round on that line stay its points after the writes, as a round of `characterise` keeps them. The table's proof then holds ("Proof"), and `tests/test_written_skew_bound.py` finds 98.79 ps at 988.499 / 811.62 ps against 100.87 ps written and 36.48 ps at 18.6 / 18.6 ps against 36.93 ps. A new run of `characterise` searches that table without the line, and the results file's note gives the command that adds it.

On the rewritten libraries `tests/test_settled_state.py` finds SET_B recovery of sg13g2_sdfbbp_1 at slow, 50 / 50 ps, at 60.25 ps from the settled state against 59.25 ps written, and the falling D setup of sg13g2_dlhq_1 at slow, 18.6 / 18.6 ps, at 74.48 ps against 74.52 ps.

At typ with 18.6 ps on both pins, a scratch run of the search on sg13g2_dfrbp_2 before the library run found recovery at 132.946 ps, bound by the pushout of Q_N, and removal at -101.56 ps, bound by `no_switch`. The plain deck of `tests/test_second_simulation.py`, which shares no stimulus or judge with the characteriser, puts the passing ends of 0.05 ps brackets at 132.69 ps for recovery and -101.54 ps for removal. It also shows that the cell still captures with a release only 101.6 ps before the clock, so recovery there is set by the pushout criterion and not by the capture.

## Slew index

Each pulse-width table has its own slew index. It starts on the kit's four slews. Later rounds of the same session add points until the table holds half the proof's bound between every pair of neighbours.

1. The knee, where the full-swing width overtakes the cell's own width, lies in the interval whose lower end is the cell's own width and whose upper end is the full-swing width. We continue the cell's own width in a straight line from its last two points and probe where that line meets slew / 0.6. The probe is added to the index until the table's line across the knee interval misses that meeting point by less than half the bound.
2. Every other interval is probed at its middle. A midpoint that the table misses by more than half the bound is added, and one that it holds settles the interval.

Every probe is kept in the results file under `checks`, with its direct width, the table's value there and whether it was added. At most six rounds run, and an interval still unsettled after them is listed under `unsettled`.

### Recovery and removal tables

A recovery or removal table has two indexes, the constrained pin's slew and the related pin's slew, and both start on the kit's four slews. The first round searches all sixteen points. The first point is cold, and every other point follows searches earlier in the same round. An inner point takes its neighbour at the lower slew of each index and subtracts the point at the lower slew of both, and a point on an edge extends a line through the two points before it on that edge. Later points are predicted from the table. A probe takes a polynomial along its line through up to two searched points on either side, which follows the bend where a straight line between its neighbours cuts across it. A point of a line added in the last round takes the same polynomial across the line from its old neighbours, plus the misses of the line's two probes, interpolated along the line between them. That rests on the same assumption as the probes, that the bend along one axis changes little across the other.

Each later round probes the middle of every unsettled interval of either index, along the first and the last line of the other index. When either probe misses half the 5 ps bound, the middle becomes a new index point, and the rest of its line is filled in the round after. The round also probes the centre of every grid cell that has an unsettled interval on either index, as the delay grids do, because a table can bend inside a cell and be straight on both probed lines: a table made without centres missed the proof by 5.00 ps at such a point (R23). A centre that the table's bilinear value misses by more than half the bound adds one line through it, across the index whose middles on the edge lines missed more, as the delay grids do, and its search is not kept, since it lies on no line of the other index. This leaves one case open. A bend that needs lines across both indexes, such as a scratch table with an 8 ps bump inside one cell and nothing on its grid lines, adds lines across one index in every round without settling, because along the new line the table is still straight where the bump is. Adding both lines and keeping the centre at their crossing settled that table in three rounds, but in the library run it made round 4 of sg13g2_dfrbpq_1 at typ and slow hold 327 and 331 searches, so we went back to one line. An interval still unsettled after the sixth round is listed under `unsettled`, and the proof's unseen points test it. Probes run in rounds 2 to 6, and a seventh round only fills the lines the sixth added. Probing two lines and not all of them assumes that the bend along one axis changes little across the other, which the proof's unseen points then test. In a scratch run of sg13g2_dllrq_1 at typ before the library run, the errors of the two probes of one interval agreed within about 1 ps (-11.6 and -11.1 ps, 18.3 and 18.0 ps). That run ended with 7 constrained and 9 related slews, after 234 searches and 1,879 transients in 13.2 minutes.

The results file keeps each probe under `checks`, the span of each point under `span_ps`, and the intervals of either index still unsettled under `unsettled`.

### Load index of the clock gate's high width

A high pulse on CLK of sg13g2_slgcp_1 must reach 90 % of the swing at GCLK, and GCLK always drives clock pins, so its width grows with the load there. Its table runs over the slew of CLK and the load on GCLK, and its load index starts on the kit's seven loads of GCLK, 1 fF to 300 fF, the range of GCLK's `max_capacitance`.

The width is the larger of the full-swing width, which grows with the slew alone, and the cell's own width, which grows with the load and little with the slew. The knee where they meet therefore moves along the slew index as the load grows, from about 50 ps at 1 fF to more than a nanosecond at 300 fF, and crosses the grid. A bilinear table holds its bound across such a ridge only where the knees of neighbouring load lines lie close together.

1. The first rounds search a line of slews at each of the kit's loads, each refined as a one-dimensional table is, knee and middles, until no line has a probe left or the sixth round has run.
2. Loads are then added between neighbouring lines, each where its knee, read along the load between the knees of the two lines, puts the knees of neighbours within a ratio of 1.1. The slew index takes every line's slews and the knee of every added load, and the next round fills the grid.
3. Later rounds probe the middle of every unsettled interval of either index along the first and the last line of the other, and the centre of every grid cell where the full-swing width binds at some of its corners and not at all. A middle that misses half the bound adds its line and is kept as its point. A centre that misses adds the load at its middle and that load's knee as a slew, and the round after fills the grid again. At most twelve rounds run.

Each load's nominal delay is kept under `nominal_delays_ps`, and each probe of step 3 names the interval or cell it was measured in. `tests/test_load_table.py` builds such a grid on a model of this shape and holds it within half the bound at 4,000 random points off the grid. A scratch run of the same model and builder at 20,000 points (not committed) put the worst at 0.42 of the bound with knees within 10 % of each other, and at 0.54 and 0.65 with knees within 15 % and 20 %, after the probes had refined those, so the ratio stays at 1.1.

The library run of this step (`characterise --cells sg13g2_slgcp_1 --corners typ slow fast --parts constraints`, three sessions side by side on this machine) built the tables below. The lines took four rounds, the grid was filled in the fifth, and no probe of the sixth missed half the bound, so every interval settled. The probes of the sixth round came within 0.85 to 0.87 of half the bound at the most. CLK low of the clock gate came out as it was.

| Corner | Slews | Loads | Searches | Transients | Nominal delay at 1 fF and 300 fF | Session |
| --- | --- | --- | --- | --- | --- | --- |
| typ | 46 | 38 | 2,049 | 12,015 | 70.4 and 901.3 ps | 152 min |
| slow | 44 | 36 | 1,872 | 11,912 | 110.7 and 1,412.4 ps | 145 min |
| fast | 47 | 38 | 2,086 | 10,716 | 49.0 and 577.5 ps | 139 min |

The sessions read their first rounds from the cache of an earlier start of the same command, which stopped on H2, so a start from an empty cache takes a few minutes longer.

## Setup and hold

D of sg13g2_dlhq_1 has setup and hold against GATE falling, which closes the latch, and GATE of sg13g2_slgcp_1 against CLK rising, which closes its enable latch. Liberty holds them as `setup_falling` and `hold_falling` groups on D and `setup_rising` and `hold_rising` groups on GATE, with a `rise_constraint` for a rising edge of the pin and a `fall_constraint` for a falling one. Each is a signed-skew search on the same 2-D tables as recovery and removal, refined and proved the same way against the same 5 ps bound. The skew is positive when the pin's edge comes first for setup and when the closing edge comes first for hold, so a larger skew always passes. The deck measures the skew on the pin's own edge and on the closing edge, each rising or falling as the arc says.

Before the tested edges a write stores the old level of the pin: an opening write of the enable with D at its old level for a latch, and for a flop a clock edge with D at its old level. Setup must then store the new level and hold must keep the old one. Each setup point is also searched from the settled state of the held pin, as recovery is, and the larger value is written ("The settled state" above).

| Pin | A setup trial passes when | A hold trial passes when | Side inputs (`when`) |
| --- | --- | --- | --- |
| D of sg13g2_dlhq_1 | Q takes D through the open latch, within 10 % of the reference delay from D, and keeps it | Q stays on its rail | none |
| GATE of sg13g2_slgcp_1 | rising GATE: GCLK rises with CLK and stays high; falling GATE: GCLK stays low | rising GATE: GCLK stays low; falling GATE: GCLK rises with CLK and stays high | SCE low |
| D of sg13g2_dllrq_1, not in its plan yet | as for sg13g2_dlhq_1, against GATE_N rising | as for sg13g2_dlhq_1 | RESET_B high |
| D of a flop, not in the plans yet | Q (and Q_N) switch, within 10 % of the reference delay from CLK | Q (and Q_N) stay on their rails | the cell's side inputs of its CLK widths |

A latch's Q follows D while it is open, so its setup is judged from the D edge, and a D edge that comes too late either does not reach Q before the latch closes or reaches it slowly. A flop's setup is judged from the clock edge, which launches Q. GATE of the clock gate is timed with SCE low, because SCE high enables the gate whatever GATE does.

Setup and hold run in sessions of their own, apart from the pulse-width, recovery and removal session of the same cell (`characterise --parts checks`, into `CORNER/CELL.checks.json`). The long-inverter fault therefore rebuilds only the GATE width of sg13g2_dlhq_1, and the CI sample takes one setup table of that cell with `--arcs D_setup_rise`. A table's searches take their brackets and predictions from that table's own points alone, so its tables can also run in sessions of one table each, side by side, each with `--arcs` and its own build folder, and `python -m degrade_correlator join-checks` then writes their files into one `CELL.checks.json`. It refuses files whose cell, corner, nominal delay or ngspice differ and a table that comes twice, adds up the searches and transients, and keeps the rounds of the longest session. We ran the slow corner of both cells this way. The main job's session of `D_setup_rise` of sg13g2_dlhq_1 at typ alone, on a clean clone of fec7f0e, wrote a table equal to the one of the four-table session in every value, index, probe and case.

These are the sessions of the library run (commit 5cc670d), with the size of each final table, constrained by related slews, in the order setup rise, setup fall, hold rise, hold fall. Every interval settled but twelve of GATE hold fall of sg13g2_slgcp_1 at typ, whose related index grew to 19 slews in six rounds of probes. Its proof, one point in every interval, puts its worst error at +2.52 ps. The sessions at typ and fast ran beside up to ten others on eight cores, and sg13g2_slgcp_1 at typ took 144 minutes that way.

| Cell | Corner | Sessions | Searches | Transients | Rounds | Tables |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dlhq_1 | typ | 1 | 781 | 5,378 | 5 | 9×7, 9×9, 9×7, 9×10 |
| sg13g2_dlhq_1 | slow | 4 | 817 | 5,957 | 5 | 8×8, 9×10, 9×7, 10×10 |
| sg13g2_dlhq_1 | fast | 1 | 756 | 5,108 | 5 | 9×7, 9×9, 9×7, 9×9 |
| sg13g2_slgcp_1 | typ | 1 | 933 | 6,415 | 7 | 9×8, 9×9, 9×7, 9×19 |
| sg13g2_slgcp_1 | slow | 4 | 1,193 | 8,704 | 6 | 11×10, 10×12, 11×9, 10×12 |
| sg13g2_slgcp_1 | fast | 1 | 755 | 5,172 | 6 | 9×8, 8×8, 9×7, 8×10 |

The other data and enable pins have no tables yet, and `signoff/pending` names them under `release1:clock-path-timing` (G4 in `doc/design_review.rst`): D of the three flops and of sg13g2_dllrq_1, SCD and SCE of sg13g2_sdfbbp_1, and SCE of sg13g2_slgcp_1. We started all of them but SCD and SCE. Each table needs several hundred searches to hold 5 ps, as recovery and removal did, and the sessions would have run past this step's time. At slow, D of sg13g2_sdfbbp_1 ran two rounds (136 searches) in 35 minutes, D of sg13g2_dfrbpq_1 had 196 searches of its third round of six left after 55 minutes, and D of sg13g2_dllrq_1 had 306 of the 340 searches of its fourth round left after 75 minutes. We stopped them and kept the two pins whose widths OpenSTA reported as 0 (G1). The searches of the others stay built and tested in `cells.DATA_CHECKS` and `cells.GATE_CHECKS`. In round 1 at slow, with both slews at 18.6 ps, D of sg13g2_dfrbpq_1 needed a setup of 212.6 ps rising and 192.9 ps falling and a hold of -157.0 ps rising and -151.2 ps falling, against the kit's 190.7, 178.5, -97.8 and -48.9 ps.

## Delay and transition

Each delay arc of a cell is one timing group of Liberty: CLK to Q and Q_N of the flops, GATE to Q and GATE_N to Q of the latches, the set and reset pins to every output, CLK to GCLK of the clock gate, and A to the output of sg13g2_buf_4 and sg13g2_inv_2. The related pin gets one ramp at the table's slew while the output carries the table's load, and the other outputs carry the kit's smallest load. Delay runs from the 50 % crossing of the input to that of the output, and transition from the 20 % to the 80 % crossing of the output, divided by `slew_derate_from_library`, all read from the kit header.

| Cell | Arcs | Liberty timing type | Side inputs (`when`) |
| --- | --- | --- | --- |
| sg13g2_buf_4 | A to X | combinational, positive_unate | none |
| sg13g2_inv_2 | A to Y | combinational, negative_unate | none |
| sg13g2_dlhq_1 | GATE to Q | rising_edge, non_unate | none |
| sg13g2_dllrq_1 | GATE_N to Q | falling_edge, non_unate | RESET_B high |
| sg13g2_dllrq_1 | RESET_B to Q | clear, positive_unate | none |
| sg13g2_dllrq_1 | RESET_B rising to Q rising, through the open latch with D high | preset, positive_unate | D high, GATE_N low |
| sg13g2_dlhq_1 | D to Q, through the open latch | combinational, positive_unate | GATE high |
| sg13g2_dllrq_1 | D to Q, through the open latch | combinational, positive_unate | GATE_N low, RESET_B high |
| sg13g2_dfrbp_2, sg13g2_dfrbpq_1 | CLK to Q and Q_N | rising_edge, non_unate | RESET_B high |
| sg13g2_dfrbp_2, sg13g2_dfrbpq_1 | RESET_B to Q and Q_N | clear on Q, preset on Q_N | none |
| sg13g2_sdfbbp_1 | CLK to Q and Q_N | rising_edge, non_unate | RESET_B and SET_B high, SCE and SCD low |
| sg13g2_sdfbbp_1 | RESET_B and SET_B to Q and Q_N | clear and preset | the other one high, SCE and SCD low |
| sg13g2_slgcp_1 | CLK to GCLK | combinational, positive_unate | none |

Before the tested edge the state is set by writes through the cell's own inputs, as for the searches. A side input that `when` leaves free gets a case for each of its levels where the output switches: CLK and D low and high for a reset or set, the open latch and the closed one with either D for RESET_B of sg13g2_dllrq_1, and each enabling pair of GATE and SCE for the clock gate. A pilot run times every case at every load, at the smallest slew and, where a direction has more than one case, at the largest slew too. Each case that has the largest delay or transition of its direction at some pilot point is timed on the grid, and each table takes the largest of them at each point. The slowest state of a reset can change with the slew (C5 in `doc/design_review.rst`). The pilot runs with 20 ps steps and 10 ns between edges, and its figures at the smallest slew size the grid runs.

Each grid run steps at most a twelfth of the pilot's output transition at its load (at least 0.5 ps and at most 20 ps), and a transition that holds fewer than eight steps is an error. The input is a straight ramp between breakpoints, so its crossing is exact at any step, and only the output edge needs samples. A 20 ps step read a 20.5 ps transition of sg13g2_dfrbp_2 as 29.5 ps (C2 in `doc/design_review.rst`). Writes are spaced by the ramp plus 1.2 pilot delays, four pilot transitions and 100 ps at their load, and never closer than 300 ps, because the writes switch the loaded output too (C1). Each run checks that the output sits within 5 % of its old rail before the edge and within 2 % of its new rail at the end. A round in which a transient stops with a time step too small runs once more with every step at seven eighths of its own, and a second stop is an error (G5 in `doc/design_review.rst`).

The grid of each arc starts on the kit's seven slews and the kit's seven loads of that cell's output. The first round times the grid, the middle of every interval along the first and the last line of the other index, and the centre of every cell. A middle or centre that the table misses by more than half of 5 % or 2 ps, whichever is larger, adds a line through it. A centre adds the line across the index whose middles on the edge lines miss more. A new line opens every interval of the other index to checks along it again. At most five rounds run, the fifth only filling lines the fourth added, and an index stops at 14 points.

Liberty keeps the rising output of RESET_B of sg13g2_dllrq_1 apart from its `clear` group, as a `preset` group with `positive_unate` and rise tables only, as the kit's library does, because OpenSTA builds a `clear` arc to a falling output only. A cell's two delay arcs from one pin to one output are told apart by their timing type.

`characterise --parts delay` writes `results/CORNER/CELL.delay.json`, with each arc's indexes, the four tables and the case that binds each point, the pilot's delay of every case, and for each table the worst of all measured points off the final grid. `--parts constraints` writes `CELL.json` as before, which for sg13g2_buf_4 and sg13g2_inv_2 holds only the pin capacitances.

### Slew window

We read every transition from 20 % to 80 % of the supply, the slew thresholds of the kit's header, and write them in each header as the kit gives them. A slew of our library and one of the kit's then mean the same where a design reads both, as the README's mixed use does. `tests/test_written_header.py` holds every delay and slew threshold of each written header to the kit's shipped header of its corner.

A real driver's edge leaves its first rail fast and nears the second slowly. Behind a net of clock pins the tail is longer, since the pins draw charge after the driver's 50 % crossing ("Pin capacitance"), and a stage behind that net switches late in the tail. Our tables are taken with straight ramps and know the net only by its slew, so they time that stage early.

`tests/test_clock_tree_arrival.py` times two trees. In the first, sg13g2_inv_2 from the port drives CLK of two sg13g2_dfrbpq_1 and two sg13g2_sdfbbp_1, GATE_N of two sg13g2_dllrq_1, A of sg13g2_buf_4 and 8 fF of wire, and the buffer drives CLK of two sg13g2_dfrbp_2 and 5 fF. In the second, sg13g2_buf_4 from the port drives GATE of eight sg13g2_dlhq_1, A of sg13g2_inv_2 and 10 fF, and the inverter drives CLK of two sg13g2_sdfbbp_1 and 5 fF. OpenSTA on the written library, OpenSTA on the kit's shipped library of the corner and ngspice on the kit's netlists time every clock pin of both nets from the same straight ramp at the port. Every arrival on our library must agree within 10 %, and on the kit's library every arrival at the second stage. OpenSTA's errors against ngspice in the run of the test on the libraries of commit 8e74324 are below, rising and falling.

| Net | Library | typ | slow | fast |
| --- | --- | --- | --- | --- |
| First tree, first net | ours | +1.1 %, +1.0 % | +0.5 %, +0.5 % | +2.1 %, +2.0 % |
| First tree, first net | kit | +12.2 %, +13.7 % | +11.6 %, +13.7 % | +13.6 %, +14.9 % |
| First tree, second stage | ours | -11.7 %, -7.3 % | -12.1 %, -8.0 % | -10.1 %, -6.6 % |
| First tree, second stage | kit | +3.8 %, +7.6 % | +4.5 %, +8.1 % | +3.8 %, +7.2 % |
| Second tree, first net | ours | +0.8 %, +0.2 % | +0.4 %, +0.1 % | +1.2 %, +0.7 % |
| Second tree, first net | kit | +16.3 %, +12.4 % | +17.0 %, +13.4 % | +16.0 %, +12.5 % |
| Second tree, second stage | ours | -2.7 %, -4.1 % | -3.2 %, -4.7 % | -2.1 %, -3.0 % |
| Second tree, second stage | kit | +7.2 %, +8.1 % | +8.0 %, +9.5 % | +7.4 %, +8.2 % |

The rising arrival at CLK of sg13g2_dfrbp_2 behind sg13g2_buf_4 misses the bound at every corner and stands on `signoff/pending` as `misses:clock-tree-arrival`, under which the first tree's three cases are expected failures. The kit's library holds that stage, so its miss lies in our tables and no wider bound for a class of arcs applies to it.

## Pin capacitance

A pin's capacitance is the plain capacitor that gives its driver the delay it has into the pin. The charge over the whole swing also counts Miller charge that reaches the pin after the driver's 50 % crossing, and with it OpenSTA timed a clock net 15 to 16 % late (I1 in `doc/design_review.rst`).

sg13g2_inv_2 from the kit drives four copies of the cell through the measured pin, its input ramped at 516.36 ps, the second slew of the kit's pulse-width index. The other inputs sit at each combination of static levels, and the pin is toggled once so that the cell's own inputs set its state before the measured rise and fall. Beside the copies, 31 more sg13g2_inv_2 on the same source drive plain capacitors of four times 0.5 to 8 fF in steps of 0.25 fF. The capacitance whose delay, on a straight line between two of them, equals the delay into the copies is the pin's in that state. The written rise and fall figures are the means over the states. In scratch runs at typ, steps of 1 ps instead of the deck's 5 ps moved the fits of A of sg13g2_inv_2 and CLK of sg13g2_dfrbp_2 by less than 0.2 %.

The matched value grows with the time the pin's edge takes. CLK of sg13g2_dfrbp_2 at fast, rising, needs 2.73 fF behind one sg13g2_inv_2 at 18.6 ps, 3.01 fF in the fit and 3.11 fF behind one sg13g2_inv_2 at 1.263 ns (scratch runs of `capacitance.delays_ps` with the references). We chose the fit's slew among 18.6, 96.6, 174 and 516.36 ps by the worst error of the checks below, so they are not independent of that choice, but each uses a driver or fan-out that the fit never ran.

`tests/test_capacitance_fanouts.py` hangs every clock pin, and D of sg13g2_dlhq_1 and sg13g2_dllrq_1 and RESET_B of sg13g2_sdfbbp_1, behind one sg13g2_inv_2 at 18.6 ps and at 1.263 ns and behind sg13g2_buf_4 with fan-out 8 at 18.6 ps, in each state of the other inputs (four of the 32 for the pins of sg13g2_sdfbbp_1). The delay that our tables give at the written capacitance must agree with ngspice within 5 % or 2 ps. The worst error as a share of that bound, in the run of the test on the libraries of this change, is below.

| Corner | Worst share | Where |
| --- | --- | --- |
| typ | 0.64 | A of sg13g2_inv_2 |
| slow | 0.81 | A of sg13g2_inv_2 |
| fast | 0.69 | GATE_N of sg13g2_dllrq_1 |

The first net of the first tree of `tests/test_clock_tree_arrival.py` ("Slew window") holds the driver's delay into six clock pins, A of sg13g2_buf_4 and 8 fF of wire, timed by OpenSTA on the written library and by ngspice on the kit's netlists from the port slews of the clock trees, to 10 %. On that net, in the run of the test on the libraries of commit 8e74324, OpenSTA was late by the shares below.

| Corner | Pins rising | Pins falling |
| --- | --- | --- |
| typ | 1.1 % | 1.0 % |
| slow | 0.5 % | 0.5 % |
| fast | 2.1 % | 2.0 % |

In `test_plain_capacitor_of_the_written_value_gives_the_delay_into_the_pins` a second simulation drives one plain capacitor of four times the written value of A of sg13g2_inv_2 from the fit's driver and slew, and its delay agrees with the delay into four copies of the pin within 0.01 ps rising and 0.01 ps falling at typ, where the fall figure in place of the rise figure moves the rising delay by 3.5 ps. The sign-off compares each pin's capacitance with the charge over the whole swing within a factor of 1.35, and the pins that our values miss by more stand on `signoff/pending` as `tool:` rows.

## Cache

Each round is cached in `build/cache/` under the SHA-256 of the deck it runs in, the round's commands, the cell's own subcircuit, the path and bytes of every file ngspice opens (the `.lib` section followed through its includes, the copied `.spiceinit` and its OSDI files) and the ngspice version. A session whose rounds are all in the cache starts no process, and a round after a cached one starts the process then. The path of a file in the run folder is part of the key, so the same deck in another checkout is simulated again.

Each entry begins with a line holding the SHA-256 and the length of the output stored after it and the key the entry was made for. An entry that is cut short, edited in place, filed under another key or has no such line is named on the terminal, discarded and simulated again.

## Liberty

`write-lib` builds `liberty/sg13g2_dc_CORNER.lib` from `results/` with liberty-parser's groups. The header takes its units, thresholds, nominal and operating conditions from the shipped header of the corner, adds a `voltage_map` for VDD and VSS, and holds two templates, one on the kit's slews for pulse width and one on the kit's slews in both indexes for recovery and removal, and a third for pulse width over slew and load where a library holds such a table (`related_out_total_output_net_capacitance` as its second variable, on the kit's loads of GCLK). Values are in ns, and negative ones are written as they are.

Each cell has its LEF area, `pg_pin` groups, input capacitances and output functions, and one `min_pulse_width` timing group per pin and side condition, with `rise_constraint` for the high pulse and `fall_constraint` for the low one. CLK high of the clock gate has a group of its own with `related_output_pin : "GCLK"`, whose table's `index_2` is the load on GCLK. Each recovery and removal arc is a `recovery_rising` or `removal_rising` group on the constrained pin, related to CLK or GATE_N, with its `when` where it has side inputs, and a `rise_constraint` whose `index_1` is the constrained slew and `index_2` the related slew. The flops and latches have their `ff` or `latch` group, with `clear` and `preset` where the cell has them. sg13g2_slgcp_1 is written as an integrated clock gate (`latch_posedge_precontrol`), with `clock_gate_clock_pin`, `clock_gate_enable_pin` and `clock_gate_test_pin` on CLK, GATE and SCE, its enable latch as an internal pin driven by a `statetable`, and GCLK as `clock_gate_out_pin` with a `state_function`. An arc that misses the proof's bound is left out, and `write-lib` refuses to leave one out that `signoff/pending` does not name.

A cell that `signoff/pending` lists as not present at a corner (`degrade:liberty:CELL/CORNER/present`) may lack its results file there. `write-lib` then leaves it out of that library and `prove` skips it, each with a line saying so, and any other missing file is an error.

Before it writes, `write-lib` refuses a results file that no characterisation could have written. Each slew index rises strictly, holds the kit's four slews and has two points or more. Each width lies at or above the full-swing width of its slew and at or below the wide reference trial that passed (the full-swing width plus two nominal delays, or four at the load's own nominal delay for CLK high of the clock gate), prints as a nonzero figure in ns, and is the widest case's width at its slew, with that case's criterion. A recovery or removal table holds the arcs of the cell's plan with their related pin and `when`, both its indexes are checked as a pulse-width index is, and every value lies above the lower end of its point's span and at most at its upper end, which a search may write as its passing end, and is the largest case value, with that case's criterion. A results file that lacks a planned recovery or removal arc is refused, and so is one that holds an arc the plan lacks. The kit, device section, supply and temperature must be those of the corner being written. Every refusal names the file the user gave and the field.

Each table is also read back against its own probes, which the results file keeps. A recovery or removal probe must sit at a point or at the middle of an interval of the axis it names, on the first or the last line of the other axis. Where it became a table point, the table must give its direct value there, and elsewhere the line between its neighbours must give its interpolated value, each within 0.001 ps, and the direct value must lie within 5 ps. A square table with its axes swapped fails this (E3 in `doc/design_review.rst`). A probe of the table over slew and load names the interval or cell it was measured in. Where it became a table point the table gives its direct value, and elsewhere, as long as that interval or cell is still one of the table, the table gives its interpolated value, within 0.001 ps. A line added later inside it changes the table there, so such a probe is not read back. Each delay table is read back at the worst of its measured points off the grid, where it must give the stored interpolation within 0.001 ps and lie within 5 % or 2 ps of the direct figure. A transition under 2 ps is refused, since no run steps finer than 0.25 ps and a transition needs eight steps. Every index point lies inside the kit's index that its table starts from, because characterisation adds points inside it only.

The proof report is read the same way. Its verdicts, allowances, errors and percentages are recomputed from each row's figures, so a row cannot keep an arc that missed, and a point may stand on one row only. `write-lib` refuses a proof report that lacks any arc of a cell at a corner being written. A missed arc is left out only when `signoff/pending` names it with its cell, corner and arc, and a wildcard row excuses no missed arc and no missing results file.

## Proof

The proof searches directly, with the kit's netlist, at points that no table point or probe used, and compares the worst case with the table's interpolation. A pulse-width arc is proved at unseen slews against the specification's bound, 5 % or 2 ps whichever is larger, per arc, and CLK high of the clock gate at points off the grid in both slew and load, the last interval of both included, each direct search at its load on GCLK. A recovery or removal arc is proved at points off the grid in both axes, the last interval of both included, against 5 ps absolute, one class for all such arcs. Its direct search starts from the case's own bilinear table value as its prediction. `make library` draws one point in every interval of every index with seed 1, and `make test` draws one per arc, in its last interval. A larger count takes the last interval first and then, for pulse width, intervals with an end below the knee. Either fails when an arc misses.

A delay arc is proved at points off the grid in both indexes, the last interval of both included and the middles the characteriser probed avoided, against 5 % or 2 ps, whichever is larger, per arc and for each of its tables. The direct runs time every side state of the arc at each point on the kit's netlist, and the slowest of each output direction is compared. They take their step and window from the written table at its smallest slew, so they need no pilot (C7). Setup and hold are proved as recovery and removal are, against 5 ps absolute.

A recovery, removal, setup or hold row of `reports/proof.csv` gives the constrained slew as `slew_ps` and the related slew as `related_slew_ps`, and leaves `error_pct` empty, since a share of a skew near zero means nothing. A pulse-width row leaves `related_slew_ps` empty, and gives the load on GCLK under `load_ff` for CLK high of the clock gate. A delay row names its table (`cell_rise`, `rise_transition`, `cell_fall` or `fall_transition`) under `table` and its load under `load_ff`, and leaves `related_slew_ps` and `criterion` empty.

Every arc held its bound at every corner in the proof that `reports/proof.csv` holds, 478 points of constraint arcs and 1,354 rows of delay tables. The worst error of each constraint arc, table less direct search, is below, in percent for pulse width and in ps for recovery and removal. The largest is SET_B recovery of sg13g2_sdfbbp_1 at slow, 3.68 ps against 5 ps, and every pulse-width error is under half its bound. SET_B recovery of sg13g2_sdfbbp_1 at typ holds since the line at 1076.34 ps of constrained slew ("The settled state").

| Arc | typ | slow | fast |
| --- | --- | --- | --- |
| sg13g2_dfrbp_2 CLK high | +1.31 % | +1.05 % | +0.53 % |
| sg13g2_dfrbp_2 CLK low | +1.68 % | +2.02 % | +1.52 % |
| sg13g2_dfrbp_2 RESET_B low | +0.20 % | +0.43 % | +0.25 % |
| sg13g2_dfrbp_2 RESET_B recovery | +0.53 ps | -1.00 ps | -0.53 ps |
| sg13g2_dfrbp_2 RESET_B removal | -1.50 ps | +1.50 ps | +0.50 ps |
| sg13g2_dfrbpq_1 CLK high | +1.46 % | +0.77 % | +0.87 % |
| sg13g2_dfrbpq_1 CLK low | +1.34 % | +1.47 % | +0.29 % |
| sg13g2_dfrbpq_1 RESET_B low | +0.19 % | +0.67 % | -0.12 % |
| sg13g2_dfrbpq_1 RESET_B recovery | -1.48 ps | -1.47 ps | +1.69 ps |
| sg13g2_dfrbpq_1 RESET_B removal | +1.50 ps | +2.00 ps | -1.00 ps |
| sg13g2_dlhq_1 GATE high | +1.23 % | +1.07 % | +0.95 % |
| sg13g2_dllrq_1 GATE_N low | +0.90 % | +0.70 % | +2.12 % |
| sg13g2_dllrq_1 RESET_B low | +0.74 % | +1.82 % | +0.44 % |
| sg13g2_dllrq_1 RESET_B recovery | +1.81 ps | +1.00 ps | -1.48 ps |
| sg13g2_dllrq_1 RESET_B removal | -1.50 ps | -1.50 ps | +1.50 ps |
| sg13g2_sdfbbp_1 CLK high | +1.06 % | +0.97 % | +1.21 % |
| sg13g2_sdfbbp_1 CLK low | +2.15 % | +2.07 % | +0.82 % |
| sg13g2_sdfbbp_1 RESET_B low | +1.78 % | +0.64 % | +0.76 % |
| sg13g2_sdfbbp_1 RESET_B recovery | -1.48 ps | +1.77 ps | -1.00 ps |
| sg13g2_sdfbbp_1 RESET_B removal | +1.00 ps | -1.00 ps | +0.50 ps |
| sg13g2_sdfbbp_1 SET_B low | +1.89 % | +1.18 % | +0.79 % |
| sg13g2_sdfbbp_1 SET_B recovery | +2.52 ps | +3.68 ps | +2.58 ps |
| sg13g2_sdfbbp_1 SET_B removal | -1.50 ps | +1.00 ps | +1.50 ps |
| sg13g2_slgcp_1 CLK low | +0.44 % | +0.72 % | +1.14 % |

The worst error of each delay arc over its four tables, in percent of the direct run, is below. The largest share of its bound is 0.51, the fall transition of RESET_B to Q of sg13g2_sdfbbp_1 at slow (+2.54 %).

| Arc | typ | slow | fast |
| --- | --- | --- | --- |
| sg13g2_buf_4 A to X | +2.00 % | -1.94 % | -2.17 % |
| sg13g2_dfrbp_2 CLK to Q | -1.07 % | -1.37 % | -1.30 % |
| sg13g2_dfrbp_2 CLK to Q_N | -1.42 % | -1.50 % | -1.17 % |
| sg13g2_dfrbp_2 RESET_B to Q | -1.53 % | -1.22 % | +1.32 % |
| sg13g2_dfrbp_2 RESET_B to Q_N | -1.35 % | -1.59 % | -0.96 % |
| sg13g2_dfrbpq_1 CLK to Q | +1.37 % | +1.51 % | -1.93 % |
| sg13g2_dfrbpq_1 RESET_B to Q | +1.79 % | +2.04 % | +2.33 % |
| sg13g2_dlhq_1 GATE to Q | +1.24 % | +0.98 % | -1.16 % |
| sg13g2_dllrq_1 GATE_N to Q | -1.52 % | +2.14 % | -1.45 % |
| sg13g2_dllrq_1 RESET_B to Q | -1.72 % | -1.28 % | -1.93 % |
| sg13g2_inv_2 A to Y | -1.98 % | -1.86 % | +1.44 % |
| sg13g2_sdfbbp_1 CLK to Q | +2.12 % | +1.54 % | +2.88 % |
| sg13g2_sdfbbp_1 CLK to Q_N | -1.70 % | -2.20 % | -2.20 % |
| sg13g2_sdfbbp_1 RESET_B to Q | +2.55 % | +2.54 % | +1.41 % |
| sg13g2_sdfbbp_1 RESET_B to Q_N | -2.18 % | -1.12 % | -1.01 % |
| sg13g2_sdfbbp_1 SET_B to Q | -1.16 % | +1.15 % | -1.10 % |
| sg13g2_sdfbbp_1 SET_B to Q_N | -1.55 % | -0.74 % | -1.70 % |
| sg13g2_slgcp_1 CLK to GCLK | -1.23 % | -1.01 % | -1.84 % |

The arcs added with setup and hold are proved in `reports/proof-added.csv`, one point in every interval of every index as `make library` draws them, by the command on its first line (commit 5cc670d). `write-lib` and CI read it beside `reports/proof.csv`, and `make library` folds both into one report. All 424 rows hold their bound, the largest share of it being 0.58, the rise transition of D to Q of sg13g2_dlhq_1 at typ. The worst error of each arc is below, in ps for setup and hold and in percent of the direct run for the delay arcs.

| Arc | typ | slow | fast |
| --- | --- | --- | --- |
| sg13g2_dlhq_1 D setup rise | +2.07 ps | -1.47 ps | +1.00 ps |
| sg13g2_dlhq_1 D setup fall | -1.47 ps | -1.48 ps | +1.00 ps |
| sg13g2_dlhq_1 D hold rise | +1.00 ps | +1.00 ps | -1.00 ps |
| sg13g2_dlhq_1 D hold fall | +2.00 ps | +1.50 ps | +0.50 ps |
| sg13g2_slgcp_1 GATE setup rise | -2.08 ps | -1.47 ps | -1.48 ps |
| sg13g2_slgcp_1 GATE setup fall | +1.00 ps | +1.50 ps | +1.00 ps |
| sg13g2_slgcp_1 GATE hold rise | +1.50 ps | +1.00 ps | +1.50 ps |
| sg13g2_slgcp_1 GATE hold fall | +2.52 ps | -2.00 ps | +1.48 ps |
| sg13g2_dlhq_1 D to Q | +2.92 % | +2.88 % | +2.39 % |
| sg13g2_dllrq_1 D to Q | -1.43 % | -1.41 % | -0.78 % |
| sg13g2_dllrq_1 RESET_B rising to Q rising | -1.05 % | -0.95 % | -1.29 % |

The grids ended with 7 to 9 slews and 7 to 11 loads for every arc but A to Y of sg13g2_inv_2, which needed 12 or 13 slews and 12 loads and still lists open intervals after its five rounds. Its measured points off the grid all lie within half the bound, and its proof passes. In `signoff run signoff/degrade.toml` on these libraries the sign-off's median error of our delays and transitions against the shipped tables is 2.47 % at typ, 2.36 % at slow and 2.49 % at fast against its limit of 25 %. Its `arcs` check passed 537 of its 558 items, and the 21 others are the pin capacitances that `signoff/pending` holds as `tool:` rows.

The clock gate's high width over the load on GCLK is proved in `reports/proof-load.csv`, one point in every interval of both indexes, by the command on its first line, on this step's library run. The rows of its one-dimensional table came out of `reports/proof.csv`, whose first line says so. `write-lib`, CI and the histograms read the three reports together. Every row holds its bound.

| Corner | Rows | Worst error | At | Share of the bound |
| --- | --- | --- | --- | --- |
| typ | 45 | +10.25 ps (+1.48 %) | 411.9 ps and 92.4 fF | 0.30 |
| slow | 43 | +3.00 ps (+0.67 %) | 266.3 ps and 33.0 fF | 0.13 |
| fast | 46 | +0.50 ps (+0.83 %) | 23.8 ps and 4.4 fF | 0.17 |

A scratch proof of the same tables with seed 2 and 150 points a corner (`prove ... --points 150 --seed 2`, not committed) held every point too, the worst at +1.82 % at slow, 181.3 ps and 18.8 fF.

## Histograms

`make report` runs the sign-off's kit comparison alone (`signoff run signoff/degrade.toml --only reference`, a few seconds) and then `python -m degrade_correlator report`, which draws one figure per cell and corner into `reports/histograms/CELL-CORNER.png` and writes `reports/histograms.csv`. The left histogram is the error of every row of `reports/proof.csv`, table against our direct run, in percent of the direct value, with recovery, removal, setup and hold in ps below it. The right one is the error of every entry of the sign-off's `models/reference.CORNER.csv` against the shipped tables, in percent of the shipped value, with entries beyond 100 % counted in the end bins. Each figure's footnote gives the report's command line, the proof report's first line and the sign-off's version. The table gives for each cell and corner the count, signed median and worst of both errors, and its first line names the run that made it.

## OpenSTA on a clock path

`tests/test_clock_path.py` has OpenSTA read each written library with `degrade_correlator/tcl/clock_path.tcl` and time one clock path, from the clock port through sg13g2_buf_4, sg13g2_slgcp_1 and sg13g2_inv_2 to CLK of sg13g2_dfrbp_2 (`tests/cases/clock_path/clock_path.v`), with propagated clocks and a 4 ns period. The test fails on any line with a warning or an error, and checks that every reported path's capture clock runs through the three cells, that the clock latency is positive and that the flop's CLK has a pulse-width check with a slack. OpenSTA checks pulse width only where the clock ends, so the clock gate's own CLK has no check in this run. The clock trees below take it from runs with CLK to GCLK disabled.

## Clock trees

`python -m degrade_correlator correlate` times small clock trees with OpenSTA on the written libraries and answers, for every flop and latch of a tree, whether the clock is still wide enough high and low where it arrives (`degrade_correlator/paths/`). Each tree is grown from a fixed seed out of sg13g2_buf_4, sg13g2_inv_2 and sg13g2_slgcp_1, and ends on CLK of the three flops, GATE of sg13g2_dlhq_1, GATE_N of sg13g2_dllrq_1 and CLK of sg13g2_slgcp_1. The port always drives one buffer or inverter first, so every sink has a reconvergence credit. At each net the generator keeps some sinks and splits the rest into one to three branches, each behind a new stage, until the tree's depth is used. The data, reset and set pins of each sink go to ports, and SCD and SCE of the scan flop and SCE of the clock gate are tied low, as the `when` conditions of our Liberty ask.

The fixed set that CI times has three trees (`trees.FIXED`). Together they hold flops behind an even and an odd number of inversions, latch enables behind one inversion, a clock gate with flops behind it, nets of one to five loads in each tree and a sink of every pin kind. `tests/test_trees.py` checks this on the netlists themselves.

| Tree | Seed | Sinks | Checks |
| --- | --- | --- | --- |
| mixed | 3 | two sg13g2_dfrbp_2, sg13g2_dfrbpq_1 behind the gate, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, one sg13g2_slgcp_1 | 12 |
| inverted | 5 | sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dlhq_1, sg13g2_dllrq_1 three stages down | 6 |
| gated | 7 | sg13g2_dfrbp_2 and sg13g2_dlhq_1 behind one inverter, sg13g2_dfrbpq_1 behind the gate | 7 |

Each clock net gets a trunk of 3 fF and 10 Ω from its driver to a branch point and a branch of 1.5 fF and 5 Ω from there to each load, about 20 µm and 10 µm of Metal2 (`parasitics.WIRE`). It is written as SPEF, which OpenSTA reads with no warning and which annotates every clock net (`test_opensta_reads_what_we_write_cleanly`).

One SDC per tree and corner holds the clock, its jitter and uncertainty and on-chip-variation derates on the cell delays of the clock network. OpenSTA has no jitter command, so the SDC carries the figure as the Tcl variable `half_cycle_jitter`, which the correlator reads back with the rest. The figures are those of `constraints.CORNERS`.

| Corner | Period | Half-cycle jitter | Uncertainty | Port slew | Early derate | Late derate |
| --- | --- | --- | --- | --- | --- | --- |
| typ | 1.0 ns | 20 ps | 30 ps | 40 ps | 0.95 | 1.05 |
| slow | 1.6 ns | 30 ps | 40 ps | 60 ps | 0.93 | 1.07 |
| fast | 0.8 ns | 15 ps | 25 ps | 30 ps | 0.96 | 1.04 |

OpenSTA 3.1 ignores the uncertainty in its pulse-width check and knows no jitter, so both go onto the opening edge as a source latency on one clock edge, equal early and late. Each tree and corner gets six runs with propagated clocks: the latency on the rising source edge, on the falling one and none, each once as it is and once with CLK to GCLK disabled on every clock gate (`degrade_correlator/tcl/pulse_width.tcl`). Each run reports with `report_check_types -min_pulse_width -verbose -digits 4 -max_count N`, with N twice the checks the tree should have.

A run fails on a non-zero exit and on any warning or error that OpenSTA prints, which it does on stdout with an exit of 0. The reader takes every report line by line against OpenSTA's layout and fails on a line that fits no place of it, on a check that lacks a line, on a figure that disagrees with the report's own sums by more than the printed rounding, and on a check without a reconvergence credit. The checks a run must report are each sink the clock reaches in the netlist, with the levels that the cell's own pulse-width arcs in `cells.py` give its pin, never the levels of the library under test. A check whose arc the library lacks fails the tree by name, unless `signoff/pending` names its cell, corner and arc exactly (`arcs:CELL/CORNER/PIN_LEVEL`). Such a check is then not asked of OpenSTA, and its row is timed from the pin's own arrivals. A run with CLK to GCLK kept must report every sink but the gates' own CLK. A run with it disabled must report the gates' CLK and every sink not behind a gate. Any other set fails with the names that differ. The gate's own CLK is taken from the disabled runs alone and every other pin from the kept ones. Each check comes from the run whose latency sits on the source edge that opens the pulse at the pin, found from the inversions on the way, which must also be the edge the report names. Against its twin without latency, that run must move the opening arrival by the latency and the closing arrival by nothing, within 0.1 ps. A required width below zero fails the run.

After its report each run asks OpenSTA for the latest and earliest rising and falling arrivals and the slews of every sink pin it must report (`get_property`, asked after the report because OpenSTA 3.1 crashes when they come first) and writes them to `RUN.arrivals` in its run folder. A check's opening arrival must be the latest arrival of its opening pin edge, and its closing arrival less the reconvergence line the earliest arrival of its closing edge, within 0.1 ps, so every reported check also tests the arrivals. A check whose arc the library lacks takes both arrivals from there, carries no reconvergence line, width, actual width or slack, and its row's note names the pending row and its reason. An OpenSTA run that has not ended after 600 s fails with its run folder named, far above the few seconds a run takes.

`reports/paths/CORNER.csv` holds one row per sink pin and level with the opening edge at the source and at the pin, the run it came from and the latency that run added, and the opening and closing arrivals, the reconvergence line, the library width, the actual width and the slack in ps, and a note that is empty unless the library lacks the check's arc. The committed tables were made by `make paths` on the libraries of this step. CI runs the same into `build/paths/` and fails when a table differs from the committed one.

On a tree of sg13g2_buf_4 and sg13g2_inv_2 into one flop at typ, OpenSTA's opening arrival of the high pulse is 605.0 ps and the sum of our two NLDM delays at their loads and slews, with the late derate, is 605.02 ps. Rise and fall swapped would give 611.89 ps (`test_two_stage_arrival_matches_our_tables` and the same sums printed from a script, on the typical library of 138fe12). With a SPEF, OpenSTA reads the second table at the slew of the driver model that it fits to the first cell's tables, 3 % below the buffer's table both ways on the typical library, so the test reads the inverter's table at the slew that OpenSTA gives its input (`report_dcalc` on the test's netlist and SPEF). The smallest reconvergence credit in the committed tables is 4.4 ps at typ, 9.6 ps at slow and 2.4 ps at fast, each on the sinks behind the single inverter of tree gated. The recorded reports of tree mixed at typ in `tests/cases/paths/mixed/` serve the reader's tests, with `record.py` beside them. Those recorded reports still show the required width of 0 that OpenSTA 3.1 gave GATE of sg13g2_dlhq_1 and CLK of sg13g2_slgcp_1 before setup and hold related D to GATE and GATE to CLK (G1). On the libraries of this step it gives both pins our table's width, and `tests/test_sta_widths.py` holds every sink kind to our table within 0.1 ps on each library. OpenSTA reads the clock gate's high width at the load of the GCLK net, the fall capacitance of every pin on it (the rise capacitance for a low pulse) with its wire and any `set_load`, and extrapolates the table's last interval beyond 300 fF. The test puts 40 fF of `set_load` and an inverter on that net and holds OpenSTA to our table at the load it computes so, 45.03 fF at typ.

## Planted faults

The sign-off plants three faults, each a patch in `tests/faults/` with a `[[fault]]` entry in `signoff/degrade.toml`, and must see each caught. `reports/faults.md` gives the design, the outcome of a sign-off run and how to move the entries after new results.

| Fault | What it breaks | Caught by |
| --- | --- | --- |
| ns-as-ps | the writer puts picoseconds under the library's time unit of 1 ns | the sign-off's `arcs` check |
| dlhq-long-inverter | XP0 of sg13g2_dlhq_1 at l=260n in the characteriser's copy of the subcircuit, while the kit's netlist is unchanged | `prove` on sg13g2_dlhq_1 at typ, whose direct runs read the kit's netlist |
| hl-swap-dfrbp_2 | the writer swaps the high and low tables of sg13g2_dfrbp_2 CLK | `check-lib` at the corner and slew where high and low differ most |

The long-inverter build characterises sg13g2_dlhq_1 at typ only, because the cache key takes the cell's own subcircuit (R8). It took 28 s in the scratch sign-off run of `reports/faults.md`.

The proof reads the results files, so it cannot see a fault in the writer. `python -m degrade_correlator check-lib` reads one `min_pulse_width` table from a written library, interpolates it at the given slews as OpenSTA does, on the table's straight line between index points with no floor (and bilinearly at the given loads for the clock gate's high width, `--loads`), runs the proof's direct searches there, and fails with "misses its bound" when a slew misses the proof's bound. A table under the full-swing width therefore misses (E7). The sign-off checks pulse width at one grid point, and from 516 ps up the high and low widths of sg13g2_dfrbp_2 both sit on the full-swing width, so the swap needs a point where they differ beyond the bound (R9). `python -m degrade_correlator levels --cell sg13g2_dfrbp_2` (which refuses a pin whose table runs over a load) reads the results through the reader of `write-lib`, compares the two widths on the union of both slew indexes at every corner, writes `reports/levels-sg13g2_dfrbp_2.csv`, and prints the `check-lib` command for the point where they differ most. The fault entry's `command` is that command.

## Results

The values at the kit's smallest slew, 18.6 ps, on every pin are below in ps, ours from `results/` with the shipped tables' values beside them, as the sign-off's kit comparison lists them (`build/signoff/degrade/models/reference.CORNER.csv` of `make report` on the tree of the commit that rewrote the tables with the search of "The search's cost"). The tables of sg13g2_sdfbbp_1 at typ and slow are still those of cd788c3. From 516 ps on the pulse widths sit on the full-swing width. CLK high of the clock gate is given at 1 fF on GCLK, from its table over the load of this step's library run.

| Arc | typ | typ kit | slow | slow kit | fast | fast kit |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_2 CLK high | 143.5 | 137.5 | 226.3 | 214.4 | 93.6 | 89.4 |
| sg13g2_dfrbp_2 CLK low | 151.4 | 131.1 | 244.4 | 214.4 | 93.4 | 86.2 |
| sg13g2_dfrbp_2 RESET_B low | 113.5 | 115.1 | 172.8 | 172.7 | 75.8 | 76.6 |
| sg13g2_dfrbp_2 RESET_B recovery | 134.0 | 117.4 | 230.0 | 200.5 | 88.4 | 78.2 |
| sg13g2_dfrbp_2 RESET_B removal | -101.6 | -102.7 | -172.4 | -171.2 | -67.3 | -68.5 |
| sg13g2_dfrbpq_1 CLK high | 81.3 | 92.6 | 129.2 | 143.9 | 55.5 | 63.8 |
| sg13g2_dfrbpq_1 CLK low | 147.9 | 131.1 | 237.2 | 214.4 | 90.8 | 86.2 |
| sg13g2_dfrbpq_1 RESET_B low | 109.9 | 111.8 | 166.9 | 166.3 | 73.4 | 76.6 |
| sg13g2_dfrbpq_1 RESET_B recovery | 132.8 | 119.8 | 226.5 | 203.0 | 86.5 | 80.7 |
| sg13g2_dfrbpq_1 RESET_B removal | -98.3 | -100.3 | -167.3 | -166.3 | -65.4 | -66.0 |
| sg13g2_dlhq_1 GATE high | 76.3 | 79.8 | 122.7 | 121.5 | 50.8 | 54.2 |
| sg13g2_dllrq_1 GATE_N low | 105.0 | 108.6 | 166.5 | 166.3 | 65.1 | 70.2 |
| sg13g2_dllrq_1 RESET_B low | 77.3 | 179.1 | 117.9 | 291.3 | 52.0 | 118.3 |
| sg13g2_dllrq_1 RESET_B recovery | -20.2 | -34.2 | -30.9 | -53.8 | -14.7 | -22.0 |
| sg13g2_dllrq_1 RESET_B removal | 41.2 | 48.9 | 67.6 | 78.2 | 27.1 | 31.8 |
| sg13g2_sdfbbp_1 CLK high | 106.1 | 95.8 | 170.5 | 159.9 | 70.0 | 67.0 |
| sg13g2_sdfbbp_1 CLK low | 182.3 | 127.9 | 291.0 | 208.0 | 116.2 | 83.0 |
| sg13g2_sdfbbp_1 RESET_B low | 147.5 | 140.7 | 232.5 | 224.0 | 97.6 | 95.8 |
| sg13g2_sdfbbp_1 SET_B low | 93.1 | 92.6 | 142.9 | 137.5 | 61.4 | 60.6 |
| sg13g2_sdfbbp_1 RESET_B recovery | 76.9 | 68.5 | 122.5 | 110.0 | 49.1 | 44.0 |
| sg13g2_sdfbbp_1 SET_B recovery | 36.9 | 19.6 | 62.5 | 39.1 | 23.8 | 12.2 |
| sg13g2_sdfbbp_1 RESET_B removal | -39.0 | -44.0 | -61.9 | -66.0 | -26.3 | -29.3 |
| sg13g2_sdfbbp_1 SET_B removal | 30.3 | 39.1 | 50.0 | 61.1 | 19.6 | 24.5 |
| sg13g2_slgcp_1 CLK low | 115.7 | 102.2 | 182.3 | 159.9 | 76.0 | 67.0 |
| sg13g2_slgcp_1 CLK high, 1 fF | 67.3 | 230.4 | 106.3 | 361.8 | 48.2 | 150.3 |

RESET_B low of sg13g2_dllrq_1 lies far below the shipped width. Our proof passes it, and so does the sign-off's re-simulation. The shipped width of the clock gate's CLK high is one figure for every load, and our table gives it at 28.2 fF at typ and slow and at 27.9 fF at fast. The sign-off does not simulate the clock gate's high pulse, and notes that no allowed input sequence shows it, so our proof and the second simulation of `tests/test_loaded_gate_width.py` (a session whose deck holds 20 fF on GCLK and no `alter` of it, at 18.6 ps at each corner) are the checks on that arc. The shipped tables are not our criterion and we take no values from them, so we note the difference and keep our figures.

Setup and hold at 18.6 ps on both pins are below in ps, ours from `results/CORNER/CELL.checks.json` beside the shipped tables' first entries. D of sg13g2_dlhq_1 lies within 11 % of the kit's at every corner. GATE of the clock gate is further off, both ways, which our criteria (GCLK rising with CLK within 10 % of its reference delay, or staying within a tenth of the swing of its rail) do not explain by themselves, and we note it as we do the widths above. In `signoff run signoff/degrade.toml --only reference` on the libraries of this step, whose clock gate's high width runs over GCLK's load, our constraints are 12 % from the kit's at the median at typ, 9 % at slow and 14 % at fast, against the goal of 25 %. The sign-off compares every entry of that table with the kit's single width at its slew, whatever its load.

| Arc | typ | typ kit | slow | slow kit | fast | fast kit |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dlhq_1 D setup rise | 96.1 | 102.7 | 152.9 | 158.9 | 63.5 | 68.5 |
| sg13g2_dlhq_1 D setup fall | 44.9 | 46.5 | 74.5 | 75.8 | 33.1 | 31.8 |
| sg13g2_dlhq_1 D hold rise | -88.3 | -95.4 | -140.3 | -146.7 | -58.9 | -63.6 |
| sg13g2_dlhq_1 D hold fall | -34.0 | -36.7 | -55.1 | -61.1 | -27.5 | -26.9 |
| sg13g2_slgcp_1 GATE setup rise | 94.2 | 64.2 | 152.0 | 105.1 | 62.5 | 43.9 |
| sg13g2_slgcp_1 GATE setup fall | 92.9 | 117.6 | 147.4 | 191.1 | 57.2 | 72.3 |
| sg13g2_slgcp_1 GATE hold rise | -50.7 | -41.4 | -82.4 | -65.7 | -34.3 | -27.6 |
| sg13g2_slgcp_1 GATE hold fall | -74.5 | -67.7 | -114.6 | -110.8 | -47.4 | -42.6 |

The plain deck of `tests/test_second_simulation.py` puts the threshold of the falling D's hold of sg13g2_dlhq_1 at typ between 33.7 and 33.9 ps before the closing edge, where the table gives 33.97 ps, and with a rising D it keeps the D to Q delay within a tenth of its reference at the written setup of 96.10 ps and not 5 ps short of it.

## Comparison with the sign-off

We ran `signoff run` (signoff 1.6c) on a trial configuration that includes our locked limits and holds only sg13g2_dlhq_1, taken from our libraries with its first GATE width set to 42 ps and then to 50 ps. The sign-off re-simulates a pulse 6 ps wider than the table, measured between 50 % crossings as ours is, and judges the function alone. It failed the 42 ps table at 48 ps from D=0 GATE=0 Q=1 and passed the 50 ps table at 56 ps. Its deck (`arcs1-0.sp` in `build/signoff/trial/models/sg13g2_dlhq_1/typ/`) steps at up to 105 ps with `reltol=1e-3`.

Our bench agrees on that case. In `test_bench_agrees_with_the_signoff_pulse_case` the falling write fails at 47.29 ps with `no_switch` and captures at 55.29 ps, and in `test_plain_latch_deck_fails_at_50_and_works_at_52_ps` a plain deck fails at 50 ps and works at 52 ps. With the pushout criterion the falling write needs 55.92 ps, and the rising write binds the written width at 76.31 ps. The sign-off's run of `signoff/degrade.toml` finds the cell working at 82.31 ps and disturbed at 53.42 ps at typ.

## Budgets

The delay tables of the eight cells at three corners were written by `python -m degrade_correlator characterise --parts delay` with all cells and corners and `--build build`, whose cache held the rounds of two earlier passes of the same command. The first pass stopped at fast on a transition with too few steps, which the rerun of C2 answers, and the second found the slowest-state fault C5 through the sign-off. The third pass re-timed every reset and set and the clock gate with the rule of C5 in 51 minutes on 8 cores, and its longest job was sg13g2_sdfbbp_1. The final pass read every round from the cache in 17 s. In the second pass the jobs of sg13g2_sdfbbp_1 took 16 to 35 minutes, partly read from the cache of the first, and the uncached jobs of sg13g2_buf_4 and sg13g2_inv_2 about a minute each.


`make bench` characterised the six cells at three corners with an empty cache on 8 cores, on the code of commit cd788c3, and all 18 jobs ended. Its own printout of the table stopped with an error, because while its last job ran we had read the typ and fast results back through the cache into the same folder, which rewrote those jobs' `timing.json` files. The table below is read from the timing files as the bench wrote them, copied before that, and from the results the bench wrote. Each job ran one ngspice process.

| Cell | Corner | Searches | Transients | Transients per search | Seconds per transient | Job (min) | Rounds | Peak size (MB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_2 | typ | 278 | 2175 | 7.82 | 0.766 | 27.9 | 5 | 69.3 |
| sg13g2_dfrbp_2 | slow | 321 | 2666 | 8.31 | 0.850 | 37.9 | 5 | 69.3 |
| sg13g2_dfrbp_2 | fast | 268 | 2034 | 7.59 | 0.757 | 25.8 | 5 | 69.2 |
| sg13g2_dfrbpq_1 | typ | 278 | 2164 | 7.78 | 0.711 | 25.8 | 5 | 69.1 |
| sg13g2_dfrbpq_1 | slow | 329 | 2719 | 8.26 | 0.754 | 34.3 | 5 | 69.1 |
| sg13g2_dfrbpq_1 | fast | 258 | 1919 | 7.44 | 0.729 | 23.4 | 5 | 74.9 |
| sg13g2_dlhq_1 | typ | 22 | 98 | 4.45 | 0.307 | 0.5 | 4 | 75.0 |
| sg13g2_dlhq_1 | slow | 26 | 136 | 5.23 | 0.266 | 0.6 | 4 | 75.0 |
| sg13g2_dlhq_1 | fast | 22 | 91 | 4.14 | 0.250 | 0.4 | 4 | 77.0 |
| sg13g2_dllrq_1 | typ | 234 | 1879 | 8.03 | 0.454 | 14.3 | 5 | 75.0 |
| sg13g2_dllrq_1 | slow | 280 | 2358 | 8.42 | 0.514 | 20.3 | 5 | 76.1 |
| sg13g2_dllrq_1 | fast | 235 | 1798 | 7.65 | 0.489 | 14.7 | 6 | 76.1 |
| sg13g2_sdfbbp_1 | typ | 636 | 5253 | 8.26 | 1.271 | 114.2 | 5 | 84.9 |
| sg13g2_sdfbbp_1 | slow | 786 | 6836 | 8.70 | 1.410 | 163.7 | 5 | 100.5 |
| sg13g2_sdfbbp_1 | fast | 679 | 5548 | 8.17 | 1.222 | 116.0 | 6 | 89.7 |
| sg13g2_slgcp_1 | typ | 37 | 196 | 5.30 | 0.353 | 1.2 | 4 | 77.0 |
| sg13g2_slgcp_1 | slow | 37 | 201 | 5.43 | 0.235 | 0.9 | 4 | 77.0 |
| sg13g2_slgcp_1 | fast | 33 | 144 | 4.36 | 0.254 | 0.7 | 4 | 77.0 |

Over all jobs a search took 8.03 transients on average (38,215 transients for 4,759 searches), above the target of 7. Pulse-width searches on the full-swing width need two trials, while a recovery or removal search needs its reference trial, both ends of its bracket and five or six steps to 0.5 ps. The longest session at every corner is sg13g2_sdfbbp_1, 114 minutes at typ, 164 minutes at slow and 116 minutes at fast, against the plan's 18 to 23 minutes. The plan assumed the kit's four-point grids, and the recovery and removal tables of sg13g2_sdfbbp_1 grow to between 8 and 15 slews in each index to hold 5 ps. Its session at slow also peaked at 100.5 MB, just over the plan's 100 MB, and every other session stayed under 90 MB. Splitting a cell's tables across sessions would shorten its time, and that is a change to the design that is not built.

### The search's cost

A transient costs about twice on our machine what the bench of cd788c3 recorded, for the same code. With the method of cd788c3, on commit df296cf (which only adds the prediction to each result line), round 1 of sg13g2_dfrbp_2 at typ ran 454 transients in 734 s, 1.62 s a transient, and its round 2 ran 1.76 s a transient, with three sessions on three cores and three more on other cores. Rounds 1 to 3 of sg13g2_dllrq_1 at typ in the same run took 1.03 to 1.36 s a transient, where the bench of cd788c3 gave 0.766 s and 0.454 s over whole sessions. Round 1 of sg13g2_dfrbp_2 is therefore not dearer than its later rounds, and the 1.7 s a trial of 9f00441 comes from the machine and its load, not from the code or the round. One search of sg13g2_dlhq_1 alone on an idle machine took 0.40 s a transient with its session's start, and the same search eight times in parallel took 0.50 to 0.65 s. We compare times only within runs on this machine, and the figures of cd788c3 only as transients per search.

Where the transients went with the method of cd788c3 is below, from the same run on df296cf, in the completed rounds of sg13g2_dfrbp_2 (rounds 1 and 2) and sg13g2_dllrq_1 (rounds 1 to 3) at typ. A cold search has no prediction, a followed one takes its prediction from earlier searches of round 1, and a table search from the table in a later round. The prediction error is the distance from the prediction to the written value.

| Kind | Searches | Transients per search | Reference | Ends | Widening | Halving | Median prediction error (ps) | Within 1 ps | 90 % within (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| skew, cold | 4 | 14.00 | 1.00 | 1.00 | 0 | 12.00 | | | |
| skew, followed | 60 | 9.38 | 0.50 | 1.77 | 0.87 | 6.25 | 6.60 | 23 % | 102.3 |
| skew, table | 102 | 8.61 | 0.50 | 1.77 | 0.53 | 5.80 | 5.21 | 8 % | 31.5 |
| width, cold | 12 | 11.00 | 1.00 | 1.00 | 0 | 9.00 | | | |
| width, followed | 36 | 2.00 | 1.00 | 1.00 | 0 | 0 | 114.8 | 33 % | 770.3 |
| width, table | 44 | 4.80 | 1.00 | 1.36 | 0.25 | 2.18 | 0.00 | 73 % | 10.7 |

Halving inside the final bracket took two thirds of a skew search's transients, and the table searches of later rounds, most of them points of added lines, missed their prediction by a median of 5.2 ps. A followed width search that lands on the full-swing width costs two transients whatever its prediction, so its large errors cost nothing. The method now takes three steps against these figures (see "Search" and "Recovery and removal tables"):

1. Secant steps on the logarithm of the pushout excess replace halving where pushout binds, with the Illinois weighting and a closing step one resolution from an end.
2. A point of an added line is predicted from its old neighbours plus its line's probe misses, and a probe by a polynomial through two neighbours on either side. Taking each inner line of every committed skew table out but for its two end points and predicting its 3,108 points so, the median error is 0.21 ps and 96 % lie within 1 ps (`test_added_lines_of_the_committed_tables_are_predicted_within_1_ps_at_most_points`), where interpolation along the line through its neighbours had a median of 3.7 ps and 5 % within 1 ps.
3. The bracket around a prediction is 1 ps for a skew and 0.5 ps for a width, where it was 4 ps plus 2 % and 1 ps plus 5 %. Against the committed probe errors (median 1.55 ps, 1,644 probes), a bracket of 1 ps halved to 0.5 ps costs 5.9 transients a search where one of 4 ps costs 6.5. Each widening doubles the bracket beyond the end that agreed, up to ten times.

The time of a transient is set by the maximum step, the settle window after the tested edges and the quiet time before them. We ran one search of sg13g2_sdfbbp_1 at typ per setting on commit 765e2a6, with the full run of that commit on six other cores, for RESET_B recovery of case D1_capture at 18.6 ps on both pins and for CLK high of case Q_rise at 18.6 ps. The time is per transient, with the nominal run of the round counted as one.

| Setting | Recovery (ps) | Final bracket (ps) | s a transient | CLK high (ps) | s a transient |
| --- | --- | --- | --- | --- | --- |
| 5 ps step, window 5 nominal delays, full quiet time (as built) | 74.282 | 73.807 to 74.282 | 1.78 | 99.329 | 1.40 |
| 1 ps step | 73.970 | 73.543 to 73.970 | 7.03 | 99.329 | 5.58 |
| 2 ps step | 73.954 | 73.535 to 73.954 | 2.82 | 99.329 | 2.56 |
| 10 ps step | 73.116 | 72.641 to 73.116 | 0.75 | 99.091 | 0.69 |
| 20 ps step | 70.049 | 69.583 to 70.049 | 0.45 | 97.091 | 0.44 |
| window 3 nominal delays | 74.282 | 73.807 to 74.282 | 1.11 | 99.329 | 0.97 |
| quiet time 300 ps before the tested edges (2,193 ps as built) | 73.591 | 73.116 to 73.591 | 1.10 | | |
| quiet time 1,300 ps | 74.066 | 73.591 to 74.066 | 1.08 | | |
| quiet time 4,300 ps | 74.544 | 74.070 to 74.544 | 1.71 | | |

At a 1 ps step both thresholds lie inside the final bracket of the 5 ps step. A 10 ps step moves recovery by 1.2 ps and a 20 ps step by 4.2 ps, as R17 found on sg13g2_dlhq_1, so no trial takes a coarser step. The quiet time moves recovery by 0.95 ps from 300 ps to 4,300 ps, in one direction, so the cell has not settled within the quiet time as built and its state drifts after the writes. Cutting the quiet time would change the values by more than the resolution, so we keep it. A window of three nominal delays kept both values and saved 31 to 37 % of the time a transient. R17 allows it only after the judged output has passed its pushout limit, and only for an arc whose final bracket ends give the same outcome again at a 1 ps step. That check per arc and the proof's long window are not built, so no arc takes the shorter window, and the time a transient is what it was.

We characterised the six cells at three corners with the new search on commit a76aad5, as `make bench` does, on six cores of our machine (cores 2 to 7) with an empty cache, while two more cores ran tests and proofs. Seventeen of the eighteen jobs ended, all but sg13g2_sdfbbp_1 at slow. The table gives each job's searches and transients, the transients per search of the same job in the bench of cd788c3, and the seconds per transient and the job's minutes on our machine.

| Cell | Corner | Searches | Transients | Per search | Per search at cd788c3 | s a transient | Job (min) | Rounds | Peak size (MB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_2 | typ | 278 | 1508 | 5.42 | 7.82 | 1.713 | 43.4 | 5 | 70.2 |
| sg13g2_dfrbp_2 | slow | 321 | 1790 | 5.58 | 8.31 | 1.876 | 56.3 | 5 | 70.3 |
| sg13g2_dfrbp_2 | fast | 268 | 1415 | 5.28 | 7.59 | 1.664 | 39.6 | 5 | 70.3 |
| sg13g2_dfrbpq_1 | typ | 292 | 1556 | 5.33 | 7.78 | 1.513 | 39.5 | 5 | 76.3 |
| sg13g2_dfrbpq_1 | slow | 329 | 1825 | 5.55 | 8.26 | 1.623 | 49.7 | 5 | 77.6 |
| sg13g2_dfrbpq_1 | fast | 248 | 1263 | 5.09 | 7.44 | 1.344 | 28.5 | 5 | 78.2 |
| sg13g2_dlhq_1 | typ | 22 | 84 | 3.82 | 4.45 | 0.451 | 0.7 | 4 | 78.2 |
| sg13g2_dlhq_1 | slow | 26 | 105 | 4.04 | 5.23 | 0.508 | 0.9 | 4 | 78.2 |
| sg13g2_dlhq_1 | fast | 22 | 78 | 3.55 | 4.14 | 0.552 | 0.8 | 4 | 78.2 |
| sg13g2_dllrq_1 | typ | 245 | 1345 | 5.49 | 8.03 | 0.982 | 22.1 | 5 | 78.2 |
| sg13g2_dllrq_1 | slow | 270 | 1538 | 5.70 | 8.42 | 1.047 | 27.0 | 5 | 78.2 |
| sg13g2_dllrq_1 | fast | 235 | 1246 | 5.30 | 7.65 | 0.933 | 19.5 | 6 | 77.8 |
| sg13g2_sdfbbp_1 | typ | 702 | 3933 | 5.60 | 8.26 | 2.509 | 171.3 | 5 | 111.4 |
| sg13g2_sdfbbp_1 | fast | 686 | 3712 | 5.41 | 8.17 | 2.325 | 150.5 | 6 | 109.8 |
| sg13g2_slgcp_1 | typ | 37 | 158 | 4.27 | 5.30 | 0.502 | 1.5 | 4 | 78.2 |
| sg13g2_slgcp_1 | slow | 37 | 170 | 4.59 | 5.43 | 0.506 | 1.6 | 4 | 78.2 |
| sg13g2_slgcp_1 | fast | 33 | 126 | 3.82 | 4.36 | 0.373 | 1.0 | 4 | 78.2 |

Over these 17 jobs a search took 5.39 transients, where the same jobs took 7.90 at cd788c3. By kind and phase:

| Kind | Searches | Transients per search | Reference | Ends | Widening | Halving | Secant | Median prediction error (ps) | Within 1 ps | 90 % within (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| skew, cold | 26 | 12.00 | 1.00 | 1.00 | 0 | 8.27 | 1.73 | | | |
| skew, followed | 390 | 8.09 | 0.50 | 1.52 | 2.49 | 2.52 | 1.06 | 6.82 | 22 % | 106.4 |
| skew, table | 2514 | 5.55 | 0.57 | 1.77 | 0.79 | 1.51 | 0.91 | 0.53 | 60 % | 14.7 |
| width, cold | 99 | 9.32 | 1.00 | 1.00 | 0 | 5.70 | 1.63 | | | |
| width, followed | 297 | 2.00 | 1.00 | 1.00 | 0 | 0 | 0 | 93.9 | 33 % | 784.3 |
| width, table | 725 | 4.03 | 1.00 | 1.30 | 0.69 | 0.50 | 0.54 | 0.00 | 76 % | 4.9 |

The table searches of later rounds now miss their prediction by a median of 0.53 ps, and a skew search of that kind takes 5.55 transients where it took 8.61. The followed searches of round 1 still miss by several ps, because each extends one or two points of the kit's coarse grid, and they widen 2.5 times a search on average.

Against the targets:

- Transients per search: 5.39 over the 17 jobs that ended, within the target of 6. sg13g2_sdfbbp_1 took 5.60 at typ and 5.41 at fast, where it took 8.26 and 8.17.
- Time per transient: unchanged, since no arc takes a shorter window or a coarser step (see the step study above). The target of a third off is not met.
- The session of sg13g2_sdfbbp_1: at typ it took 171.3 minutes and at fast 150.5 minutes on our machine, 2.5 and 2.3 s a transient beside two to seven other sessions, where the bench of cd788c3 took 114 and 116 minutes at 1.27 and 1.22 s a transient. The 90 minutes are not met on our machine. Its session at slow had not ended when we wrote the libraries, after about three hours and in round 4, so its tables at slow are still those of cd788c3, and so are those at typ (see below). The sessions at typ and fast peaked at 111.4 MB and 109.8 MB, over the plan's 100 MB.
- A search is never optimistic by more than its resolution: the written value is still the passing end of a simulated final bracket within the resolution, which the reader checks for every search.

The new tables of the five cells and of sg13g2_sdfbbp_1 at fast are committed in `results/`, and every table point that the old and the new results both hold was compared by `python -m degrade_correlator differences --old OLD --new results --cells CELL ...`, with the results of 571413c taken out by `git archive` as OLD. A width may differ by 0.25 ps, or at the first slew of a table by 0.25 % of its cold bracket of two nominal delays. A skew may differ by 0.5 ps. No point differs by more. The knee points of a width table and the lines that refinement adds sit where the values put them, so some points are held by one side only, and those are counted, not compared.

| Cell | Corner | Widths compared | Largest (ps) | Skews compared | Largest (ps) | Points of one side only |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_2 | typ | 14 | -0.801 (allowed 1.100) | 136 | -0.438 | 6 |
| sg13g2_dfrbp_2 | slow | 12 | 1.334 (allowed 1.708) | 171 | -0.493 | 10 |
| sg13g2_dfrbp_2 | fast | 12 | -0.203 | 128 | 0.423 | 10 |
| sg13g2_dfrbpq_1 | typ | 13 | 0.281 | 136 | 0.447 | 17 |
| sg13g2_dfrbpq_1 | slow | 14 | 0.161 | 171 | -0.479 | 10 |
| sg13g2_dfrbpq_1 | fast | 13 | -0.300 | 112 | 0.467 | 16 |
| sg13g2_dlhq_1 | typ | 5 | 0.018 | | | 2 |
| sg13g2_dlhq_1 | slow | 4 | 0.419 (allowed 1.134) | | | 6 |
| sg13g2_dlhq_1 | fast | 4 | 0.140 | | | 4 |
| sg13g2_dllrq_1 | typ | 12 | 0.112 | 126 | 0.422 | 13 |
| sg13g2_dllrq_1 | slow | 9 | 0.337 | 142 | 0.472 | 40 |
| sg13g2_dllrq_1 | fast | 9 | -0.202 | 133 | 0.422 | 6 |
| sg13g2_slgcp_1 | typ | 9 | 0.177 | | | 8 |
| sg13g2_slgcp_1 | slow | 9 | -0.063 | | | 8 |
| sg13g2_slgcp_1 | fast | 9 | 0.195 | | | 6 |
| sg13g2_sdfbbp_1 | typ | 18 | 1.204 (allowed 1.394) | 364 | -0.472 | 65 |
| sg13g2_sdfbbp_1 | fast | 18 | -0.241 | 392 | 0.487 | 37 |

The full proof of these results, `prove --points 0` on all eight cells at three corners as `make library` runs it, with the rounds of the five cells proved earlier read from the cache and two sessions of sg13g2_sdfbbp_1 still running beside it, wrote 1,848 rows in 962 s, and every one of the 129 arcs held its bound. The constraint searches of sg13g2_sdfbbp_1 took 747 to 962 s of that. The libraries, `reports/paths/`, `reports/levels-sg13g2_dfrbp_2.csv` and the histograms were written again from them.

The new tables of sg13g2_sdfbbp_1 at typ held every compared point within the resolution (row above), and we proved them the same way once their session ended, with every other round read from the cache. That proof wrote 1,851 rows in 751 s and found SET_B recovery at typ off by 5.00 ps at 988.5 ps and a related slew of 310.3 ps, which is not within the 5 ps bound. The tables of cd788c3 at typ hold at their own unseen points, so we kept them and the proof above, and did not write a library without that arc. The new table has a line of the related slew that the old one lacks (52 points of one side only), so its intervals and unseen points differ from the old table's. We did not run the search again at that point to split the 5.00 ps between the table's interpolation and the two searches' resolution of 0.5 ps, and the refinement that places the lines is unchanged by this step.

These are the step times of `.ci/run` on a clean clone of commit 8776eb0 with an empty HOME on 8 cores, with nothing else running. The proof sample is three points per arc of every cell and corner that the libraries hold, constraint and delay arcs alike.

| CI step | 8 cores |
| --- | --- |
| unit tests | 303 s |
| sample characterisation, sg13g2_dlhq_1 at three corners, constraints and delays | 203 s |
| proof sample, 729 rows | 701 s |
| signoff run, with the three faults | 4 min 38 s |
| whole run, with the installation | 26 min 33 s |

The proof sample overran the architecture's 4 minutes. `prove` now runs each cell's constraint searches and delay runs as separate jobs, heaviest first, and writes the same report (the full proof gave the same 1,847 rows in the same order), but that saved little. On the clean clone of 2843f62 the proof sample took 662 s, set by the constraint searches of sg13g2_sdfbbp_1, whose three sessions ran 8 to 11 minutes each while the delay runs of the same cell ended within 2 minutes.

We did not time a 2-core run of this commit.


### The search's cost, second step

The second step shares the stretch before the tested edges across a search's trials, sets the sources with `alter`, and takes the settle window of three nominal delays once an arc's check agrees (see "The shared stretch" and "Search"). We timed it side by side with the method of aaab195 (which is that of a76aad5 with two hooks that change no value), on the same searches: round 1 of sg13g2_dfrbp_2 and of sg13g2_sdfbbp_1 at typ, the kit's grid with its predictions from earlier searches of the round, each in its own process with an empty cache, all four started together beside other sessions on our 8 cores. For sg13g2_dfrbp_2 we also ran the new code with every trial in full, which shows what the stretch adds on its own. The new method ran for sg13g2_dfrbp_2 on the working tree that became 257c14c, before its window check was written, and for sg13g2_sdfbbp_1 on c29125c, whose run ended with its window check, timed apart.

| Cell | Method | Round 1 (s) | Transients | Full | Resumed | Window check (s) | Against aaab195 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_2 | aaab195 | 374.7 | 389 | 389 | 0 | | 1 |
| sg13g2_dfrbp_2 | new, every trial full | 347.2 | 385 | 385 | 0 | | 0.93 |
| sg13g2_dfrbp_2 | new | 333.4 | 423 | 129 | 294 | not run | 0.89 |
| sg13g2_sdfbbp_1 | aaab195 | 1446.6 | 738 | 738 | 0 | | 1 |
| sg13g2_sdfbbp_1 | new | 1277.9 | 804 | 235 | 569 | 564.5 | 0.88 |

The new method takes 0.88 to 0.89 of the old one's time a search, not 0.6. A resumed trial cost about two thirds of a full one here, not a third, because the tested edges, their ramps of up to 4.2 ns at a 5 ps step and the settle window all lie after the stretch. Each search also runs its closing step and its other end in full, so 29 % of its transients are full and it runs 8 to 9 % more of them than before, and each stretch parses the tail deck once (106 stretches in the 112 searches of sg13g2_sdfbbp_1). The shorter window saved 7 % on its own (the full-trial row). The window check at a 1 ps step cost 564.5 s once per session of sg13g2_sdfbbp_1, 44 % of its first round. Its first version also checked the kit's largest slews, where a 1 ps step costs about four times a 5 ps one (the step study above) over transients of 10 to 20 ns, so we stopped the library run that had started with it once its first rounds had ended, and check the smallest slew only.

The library run characterised each cell and corner as its own `characterise --parts constraints` job, eight at a time on our 8 cores with an empty cache (`build/library`), and was restarted as the repairs above came in. Thirteen of the eighteen jobs ended. The table gives each job's last launch, with the searches and transients of its search rounds (the window check apart), its minutes beside the same job at a76aad5 on this machine, and the commit whose code made it. Rounds 1 and 2 of sg13g2_dfrbp_2 and sg13g2_dllrq_1 came from the cache of an earlier launch of the same code, so their minutes leave those rounds out, and every job shared the cores with up to twelve other sessions and proofs.

| Cell | Corner | Searches | Transients | Window check (s) | Job (min) | Job at a76aad5 (min) | Rounds | Peak size (MB) | Code |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_2 | typ | 436 | 2854 | cached | 45.3, rounds 3 to 5 | 43.4 | 5 | 109.6 | 153a103, 92e5b6e from round 4 |
| sg13g2_dfrbp_2 | fast | 418 | 2631 | cached | 39.3, rounds 3 to 5 | 39.6 | 5 | 102.2 | 153a103, 92e5b6e from round 4 |
| sg13g2_dfrbpq_1 | typ | 440 | 2836 | 68.9 | 44.5 | 39.5 | 5 | 136.8 | 8c76011 |
| sg13g2_dfrbpq_1 | fast | 400 | 2462 | 65.9 | 37.2 | 28.5 | 5 | 124.4 | 8c76011 |
| sg13g2_dllrq_1 | typ | 409 | 2600 | cached | 30.1, rounds 3 to 5 | 22.1 | 5 | 103.9 | 153a103, 92e5b6e from round 5 |
| sg13g2_dllrq_1 | slow | 452 | 3024 | cached | 42.0, rounds 3 to 5 | 27.0 | 5 | 119.9 | 153a103, 92e5b6e from round 5 |
| sg13g2_dllrq_1 | fast | 401 | 2467 | cached | 15.6, rounds 3 to 6 | 19.5 | 6 | 94.5 | 8c76011 |
| sg13g2_dlhq_1 | typ | 22 | 102 | 11.6 | 0.6 | 0.7 | 4 | 69.8 | bee4cc1 |
| sg13g2_dlhq_1 | slow | 26 | 128 | 13.3 | 0.7 | 0.9 | 4 | 69.7 | bee4cc1 |
| sg13g2_dlhq_1 | fast | 22 | 96 | 11.1 | 0.6 | 0.8 | 4 | 69.7 | bee4cc1 |
| sg13g2_slgcp_1 | typ | 37 | 190 | 12.5 | 0.8 | 1.5 | 4 | 69.7 | bee4cc1 |
| sg13g2_slgcp_1 | slow | 37 | 201 | 9.1 | 0.8 | 1.6 | 4 | 69.8 | bee4cc1 |
| sg13g2_slgcp_1 | fast | 33 | 152 | 9.8 | 0.7 | 1.0 | 4 | 69.8 | bee4cc1 |

The results file's `transients` include the window check's, and its `searches` leave the check out (we took the check's blocks out of the count after the run, and the files made again from the cache on the corrected code are the same). The code changed under the longer jobs only in where a transient stops, by less than 1 ps, and in how a tie at the printed digits is read, and the jobs of sg13g2_dlhq_1 and sg13g2_slgcp_1 made again on bee4cc1 gave the same files as those made on 153a103. Every arc of these cells took the short window. The new skew grids are the old ones but for RESET_B recovery of sg13g2_dfrbpq_1 at fast, which gained the related slew 889.68 ps, and RESET_B removal of the same cell at typ, which lacks the related slew 1,885.2 ps, so most of the extra searches confirm the inside of the old grids. The peak size of a session now passes the plan's 100 MB, up to 136.8 MB, with the tail circuit loaded beside the session's own.

Five jobs kept the tables of before: sg13g2_sdfbbp_1 at all three corners, and sg13g2_dfrbp_2 and sg13g2_dfrbpq_1 at slow. The sessions of sg13g2_sdfbbp_1 were in round 2 after 40 minutes, with rounds of 120 searches and more to come, which would have run for hours past the time we had, so we stopped them. sg13g2_dfrbp_2 at slow ended on a tie at the printed digits and sg13g2_dfrbpq_1 at slow on a stop off the grid, before those repairs, and their runs again had not ended when we stopped. The proof below ran on the code of bee4cc1 for every table, old and new. Our scratch remake of SET_B recovery of sg13g2_sdfbbp_1 at typ alone (R23) reached round 4 of the refinement, with 209 searches in that round, when we stopped it, so that table was not made again.

`differences` against the results of be5ea07 compared every point that both sides hold, and none lies beyond its allowance.

| Cell | Corner | Widths compared | Largest (ps) | Skews compared | Largest (ps) | Points of one side only |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_2 | typ | 15 | 0.001 | 136 | 0.455 | 4 |
| sg13g2_dfrbp_2 | fast | 15 | -0.001 | 128 | 0.495 | 4 |
| sg13g2_dfrbpq_1 | typ | 18 | 0.000 | 136 | -0.472 | 8 |
| sg13g2_dfrbpq_1 | fast | 16 | 0.001 | 112 | 0.473 | 10 |
| sg13g2_dlhq_1 | typ | 5 | 0.000 | | | 2 |
| sg13g2_dlhq_1 | slow | 7 | 0.000 | | | 0 |
| sg13g2_dlhq_1 | fast | 6 | 0.125 | | | 0 |
| sg13g2_dllrq_1 | typ | 13 | 0.125 | 135 | 0.490 | 2 |
| sg13g2_dllrq_1 | slow | 15 | 0.000 | 152 | -0.488 | 0 |
| sg13g2_dllrq_1 | fast | 9 | 0.125 | 133 | 0.474 | 6 |
| sg13g2_slgcp_1 | typ | 10 | 0.001 | | | 6 |
| sg13g2_slgcp_1 | slow | 12 | 0.125 | | | 2 |
| sg13g2_slgcp_1 | fast | 10 | -0.001 | | | 4 |

The quiet time is unchanged, so none of these differences is its own.

The full proof, `prove --points 0` on all eight cells at three corners as `make library` runs it, on the code of bee4cc1 with the delay runs read from the cache, wrote 1,847 rows in 459 s, and every one of the 129 arcs held its bound. The libraries, `reports/paths/`, `reports/levels-sg13g2_dfrbp_2.csv` and the histograms were written again from these results and that proof.

### The main job and CI on two cores

With setup and hold, `make run` characterises the pulse width and delays of sg13g2_dlhq_1 at typ and the setup of its rising D, and takes the cell's other three setup and hold tables from `results/`. On a clean clone of fec7f0e with an empty HOME under `taskset -c 4,5`, while CI ran on two other cores, it took 12 min 19 s with the set-up of `.venv`: 37 s the constraint session, 174 s the delay session beside it, and 507 s the setup table. The four tables of the cell in one session took 93 minutes in the library run, beside ten other sessions.

`make run` characterises sg13g2_dlhq_1 alone at typ and writes its library. On a clean clone of d7e2fef with an empty HOME under `taskset -c 2,3`, it took 250 s with the set-up of `.venv`, of which 62 s were the constraint session and 180 s the delay session, run side by side. sg13g2_dfrbp_2 left the default, because its constraint session alone took 3,830 s on a clean clone of 9f00441.

On a clean clone of 9f00441, `.ci/run` on two cores took 58 min 35 s, 2,106 s of it the proof sample of three points per arc. We timed each job of that sample on two cores (the `prove` jobs of 9f00441 in a pool of two under `taskset -c 4,5`, `--points 3`, an empty cache): it ran 1,819 s, and its jobs took 3,632 s between them. The constraint jobs took 3,132 s and the delay jobs 500 s. The three constraint jobs of sg13g2_sdfbbp_1 took 1,738 s (583, 631 and 524 s for 24 rows each), those of sg13g2_dfrbp_2 730 s and those of sg13g2_dfrbpq_1 386 s, and no other job passed 100 s. A direct search costs about the same at every point of an arc, so the sample's time follows its count of points.

`make test` therefore proves one point per arc, in the last interval of both indexes, at every cell, arc and corner that the libraries hold. With the code of d7e2fef, `prove --points 1` under `taskset -c 4,5` with an empty cache wrote 243 rows in 802 s, and every one of the 129 arcs held its bound. The full proof of `make library`, one point in every interval, is unchanged, and so is every bound.

These are the step times of `.ci/run` on a clean clone of d7e2fef with an empty HOME under `taskset -c 0,1`, with `make run` and a proof run on other cores at the same time. The sample characterisation includes writing its three libraries.

| CI step | 2 cores |
| --- | --- |
| installation of `.venv` | 69 s |
| unit tests, 1,024 of them | 406 s |
| rewriting the libraries from `results/` | 17 s |
| sample characterisation, sg13g2_dlhq_1 at three corners, constraints and delays | 447 s |
| proof sample, 243 rows | 662 s |
| signoff run, with the three faults (379 s) | 575 s |
| whole run | 36 min 18 s |

A clean clone of 7211992, which adds to d7e2fef two refactors, the planted patches on their new line numbers and the method note's timings, ran the whole of `.ci/run` in 32 min 48 s under `taskset -c 2,3` and ended in SIGNOFF PASS.

A clean clone of 43a31fa, which adds the clock trees, ran `.ci/run` in 37 min 6 s under `taskset -c 0,1` with an empty HOME and ended in SIGNOFF PASS. Its 1,100 unit tests took 392 s, and `correlate` timed the three trees at three corners, 54 OpenSTA runs, in 3 s.

These are the step times of `.ci/run` on a clean clone of fec7f0e with an empty HOME under `taskset -c 0,1`, with the main job on two other cores at the same time. It ended in SIGNOFF PASS. The sample now takes the setup of a rising D of sg13g2_dlhq_1 at typ in a session of its own (R16), and the proof sample takes one point of every added arc.

| CI step | 2 cores |
| --- | --- |
| installation of `.venv`, the diffs and the pending list | about 54 s |
| unit tests, 1,351 of them | 256 s |
| rewriting the libraries from `results/` | 5 s |
| sample characterisation, pulse width and delays of sg13g2_dlhq_1 at three corners | 425 s |
| sample characterisation, the setup of a rising D of sg13g2_dlhq_1 at typ | 575 s |
| writing the sample's libraries | 7 s |
| proof sample, 297 rows | 552 s |
| fixed trees at three corners | 4 s |
| signoff run, with the three faults (357 s) | 561 s |
| whole run | 40 min 39 s |

