# Liberty writer cases

These results files are made up for the tests of the Liberty writer and the Yosys mapping. No simulation made their numbers, and none is a measurement of the kit's cells.

They hold one file per planned cell at each of the three corners, in the schema that the characteriser writes, recovery and removal tables included. The tests that check a refusal copy one of them, change one field and write the copy into a temporary folder.

Each cell also has a delay results file, CELL.delay.json, in the schema of the delay characterisation. We made their values up from a simple formula in slew and load, with rise and fall apart and no table equal to its own transpose, so that a swapped table or index shows. Their indexes are the kit's seven slews and the seven loads of the cell's output, except for CLK to Q of sg13g2_dfrbp_2 and A to Y of sg13g2_inv_2, which hold one more slew (57.6 ps) and one more load (12 fF) each. The latches also carry D to Q through the open latch, and sg13g2_dllrq_1 carries two arcs from RESET_B to Q, the clear and the rise of Q as the reset lets go, which the reader tells apart by their timing types. The constraint files of sg13g2_buf_4 and sg13g2_inv_2 hold their pin capacitances only, as the characteriser writes them for cells without constraint arcs.

The six sequential cells also have a setup and hold results file, CELL.checks.json, with every setup and hold table of the cell's plan. Their values are made up as well, each table a plane in the constrained and the related slew with its own offset and slopes, so that setup differs from hold, rise from fall, and no table equals its own transpose. Each setup table holds one related slew between the kit's first two (267.48 ps), and each hold table one such constrained slew. Spans, criteria, binding cases and trial counts follow the recovery and removal tables of the constraint files, and the nominal delay is the one in the cell's CELL.json.

`reset_latch.v` is a latch with an active-low enable and an active-low reset, which the Yosys test maps onto sg13g2_dllrq_1.

The probes of these files were written by `probes.py` beside them, which puts each delay table's worst probe on the table's own bilinear value and gives each recovery, removal, setup and hold table one probe per axis on its own line, because the reader checks every table against its probes. Run it again after changing a table here.
