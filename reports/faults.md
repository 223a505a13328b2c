# Planted faults and the written-library check

## Design

The proof compares the results files with direct ngspice runs on the kit's netlist, so it cannot see a fault in the Liberty writer. `python -m degrade_correlator check-lib` reads one min_pulse_width table from a written library, interpolates it at the given slews as the proof does (never below the full-swing width), runs the proof's direct searches there in one ngspice session, and compares the two with the proof's bound. It prints one line per slew and exits 1 with "misses its bound" when any slew misses.

| Option | Meaning |
| --- | --- |
| `--lib` | written library, named sg13g2_dc_CORNER, which gives the corner |
| `--cell`, `--arc` | a planned cell and its pulse-width arc, such as `CLK_high` |
| `--slews` | input slews in ps, inside the table's index |
| `--build` | run folder and cache, `build` by default |

`python -m degrade_correlator levels --cell sg13g2_dfrbp_2` compares the high and low widths of each clock pin in the committed results, on the union of both tables' slews, and writes `reports/levels-sg13g2_dfrbp_2.csv`. A point is beyond the bound when the two differ by more than 5 % of the larger or 2 ps, whichever is larger.

Three faults are planted by the sign-off, each from a patch in `tests/faults/` (see its README) and a `[[fault]]` entry in `signoff/degrade.toml`.

| Fault | Build in the copy | Caught by |
| --- | --- | --- |
| ns-as-ps | `write-lib` rewrites `liberty/` from the committed results | the sign-off check `arcs` |
| dlhq-long-inverter | `characterise --parts constraints` runs sg13g2_dlhq_1 at typ | `prove` on sg13g2_dlhq_1 at typ with three points, which prints "miss the proof's bound" |
| hl-swap-dfrbp_2 | `write-lib` as for ns-as-ps | `check-lib` on sg13g2_dfrbp_2 CLK_high at slow and 18.6 ps, which prints "misses its bound" |

## High and low widths of sg13g2_dfrbp_2 CLK

From 516 ps up both widths lie on the full-swing width at every corner. Below that they differ beyond the bound at one point per corner.

| Corner | Slew (ps) | High (ps) | Low (ps) | Difference, share of the larger |
| --- | --- | --- | --- | --- |
| typ | 18.6 | 143.614 | 152.21 | 5.647 % |
| slow | 18.6 | 225.764 | 243.106 | 7.134 % |
| fast | 56.1633 | 100.173 | 93.6055 | 6.556 % |

We plant the swap's check where they differ most, at slow and 18.6 ps. On a clean copy `check-lib` there finds 224.804 ps directly against the library's 225.764 ps and passes. With the swap the library gives the low width, and the direct run misses by 18.295 ps against 11.2406 ps allowed. The sign-off's own `arcs` check passes the swapped library, which we confirmed with a trial entry naming `arcs`.

## Sign-off run

We ran `signoff run signoff/degrade.toml --only faults` in the project on commit cd788c3, after `make library`'s steps had rewritten `results/` and `liberty/` and the patches had been made again against the files of that commit. `faults` passed 3 of 3 in 89 s.

| Fault | Outcome line |
| --- | --- |
| ns-as-ps | caught by the sign-off's `arcs` check, where the table is 1000 times too wide |
| dlhq-long-inverter | the command exited with 1 and printed "miss the proof's bound" |
| hl-swap-dfrbp_2 | the command exited with 1 and printed 'misses its bound' |

An earlier scratch run on a clone of 414c467 with two cores gave the same three outcomes, with the long-inverter build at 28 s, of which characterisation took 25 s, and its proof command at 11 s. Its worst point there was 31.235 ps, where the table lies 10.91 % below the direct run.

The copy that the sign-off makes holds `.venv`, so the builds run `.venv/bin/python` as the Makefile does.

## After new results

`python -m degrade_correlator levels --cell sg13g2_dfrbp_2` rewrites the CSV report and prints the `check-lib` command for the point where high and low differ most, and the hl-swap-dfrbp_2 entry's `command` moves there. If they differ beyond the bound nowhere, the entry goes and the row faults:hl-swap-dfrbp_2 comes back with the largest difference. A patch whose lines have changed is made again against the file it touches.
