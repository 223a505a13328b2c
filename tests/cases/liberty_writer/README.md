# Liberty writer cases

These results files are made up for the tests of the Liberty writer and the Yosys mapping. No simulation made their numbers, and none is a measurement of the kit's cells.

They hold one file per planned cell at each of the three corners, in the schema that the characteriser writes, recovery and removal tables included. The tests that check a refusal copy one of them, change one field and write the copy into a temporary folder.

Each cell also has a delay results file, CELL.delay.json, in the schema of the delay characterisation. We made their values up from a simple formula in slew and load, with rise and fall apart and no table equal to its own transpose, so that a swapped table or index shows. Their indexes are the kit's seven slews and the seven loads of the cell's output, except for CLK to Q of sg13g2_dfrbp_2 and A to Y of sg13g2_inv_2, which hold one more slew (57.6 ps) and one more load (12 fF) each. The latches also carry D to Q through the open latch, and sg13g2_dllrq_1 carries two arcs from RESET_B to Q, the clear and the rise of Q as the reset lets go, which the reader tells apart by their timing types. The constraint files of sg13g2_buf_4 and sg13g2_inv_2 hold their pin capacitances only, as the characteriser writes them for cells without constraint arcs.

CLK high of sg13g2_slgcp_1 passes its pulse to GCLK, so its constraint files hold that table over the slew of CLK and the load on GCLK, with one nominal delay per load. Its loads are the kit's seven for GCLK, and at typ one more between the first two (12 fF), which the template lacks. Each row starts from the width of a one-dimensional table at the first load and grows with the load, a little faster at larger slews and with a slight bend, so that the four corners of every grid cell differ. CLK low stays a table over slew only.

The six sequential cells also have a setup and hold results file, CELL.checks.json, with every setup and hold table of the cell's plan. Their values are made up as well, each table a plane in the constrained and the related slew with its own offset and slopes, so that setup differs from hold, rise from fall, and no table equals its own transpose. Each setup table holds one related slew between the kit's first two (267.48 ps), and each hold table one such constrained slew. Spans, criteria, binding cases and trial counts follow the recovery and removal tables of the constraint files, and the nominal delay is the one in the cell's CELL.json.

`reset_latch.v` is a latch with an active-low enable and an active-low reset, which the Yosys test maps onto sg13g2_dllrq_1.

Each recovery and setup table also holds, per case, the values after the writes and from the settled state with the start that gives the larger, as the characteriser writes them. Their made-up settled values lie 1 ps below the table except at the first point, where the values after the writes lie 1 ps below, so the table's values are unchanged.

The probes of these files were written by `probes.py` beside them, which puts each delay table's worst probe on the table's own bilinear value, gives each recovery, removal, setup and hold table one probe per axis on its own line, and gives the loaded table of sg13g2_slgcp_1 a slew, a load and a centre probe in its last interval, a slew probe on a point, and a knee, a midpoint and a centre that added its line, which the reader does not read back, because the reader checks every table against its probes. Run it again after changing a table here.
