Typed-in excerpts of the reports that flow/seq_flow.tcl reads, for tests/test_seq_flow.tcl:
route_*.log as the detailed router's log (lines DRT-0199 and DRT-0198), sta_*.rpt as
flow/seq_sta.tcl writes them at one corner. Unequal values, so that a figure taken from the wrong
corner or the wrong side shows.
