# Proof report for the report tests

`proof.csv` is a cut of our committed `reports/proof.csv`, with its first two lines. It keeps the typ rows
of sg13g2_dfrbp_2, sg13g2_dlhq_1 and sg13g2_slgcp_1, the cells whose kit entries
`tests/fixtures/report/signoff/models/reference.typ.csv` holds. We left out the CLK_high rows of
sg13g2_slgcp_1, which were proved at 1 fF before that arc had a load axis, since a report without
load_ff can no longer hold them.
