* Stand-in for botla_lna in benches/lna_ac.sp (tests/test_lna_ac.tcl): a dead LNA. Nothing
* reaches the outputs, each 1 kohm to vdd. Ideal elements only. Not a circuit of the product.
* Known answer: no gain at all, so lna_ac must print no lna_gain_db.
.subckt botla_lna inp inn outp outn vcas vdd vss
Rop outp vdd 1k
Ron outn vdd 1k
Rcas vcas vss 1g
.ends botla_lna
