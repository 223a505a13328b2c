# Planted faults

Each patch here is a deliberate bug that the sign-off plants in a copy of the project (`patch -p1`), rebuilds with the `build` of its `[[fault]]` entry in `signoff/degrade.toml`, and must see caught. Each patch is a plain unified diff with three lines of context against the current file. When those lines change, the sign-off shows the fault as one that does not apply or whose build fails, and the patch must be made again.

| Patch | What it does | Build in the copy | Caught by |
| --- | --- | --- | --- |
| `ns-as-ps.patch` | The writer writes the pulse widths in picoseconds under the library's time unit of 1 ns, so every width in the libraries is 1000 times too large. | `write-lib` rewrites `liberty/` from the committed results at all three corners. | The sign-off check `arcs`: the cell works well short of the written width. |
| `dlhq-long-inverter.patch` | `Kit.subcircuit` doubles the length of XP0, the PMOS of the GATE inverter, in the text of sg13g2_dlhq_1 that the characteriser simulates. The kit's netlist is unchanged. | `characterise` runs sg13g2_dlhq_1 at typ only, into `results/`. | `prove` on sg13g2_dlhq_1 at typ with three points: the direct runs read the kit's netlist and disagree with the new table. |
| `hl-swap-dfrbp_2.patch` | The writer swaps the high and low min_pulse_width tables of sg13g2_dfrbp_2 CLK. | `write-lib` as for `ns-as-ps.patch`. | `check-lib` on CLK_high at slow and 18.6 ps, where the two widths differ most. |

The sign-off checks pulse width at one grid point and only roughly, and the swapped library passes that check, so the swap needs a direct run at a point where high and low differ beyond the proof's bound. `python -m degrade_correlator levels --cell sg13g2_dfrbp_2` rewrites `reports/levels-sg13g2_dfrbp_2.csv` from the results and prints the `check-lib` command for the point where they differ most. Run it again after the results change, and move the entry's `command` to the point it names.
