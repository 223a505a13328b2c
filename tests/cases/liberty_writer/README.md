# Liberty writer cases

These results files are made up for the tests of the Liberty writer and the Yosys mapping. No simulation made their numbers, and none is a measurement of the kit's cells.

They hold one file per planned cell at each of the three corners, in the schema that the characteriser writes, recovery and removal tables included. The tests that check a refusal copy one of them, change one field and write the copy into a temporary folder.

`reset_latch.v` is a latch with an active-low enable and an active-low reset, which the Yosys test maps onto sg13g2_dllrq_1.
