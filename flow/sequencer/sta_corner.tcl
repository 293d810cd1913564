# sta_corner.tcl: the routed sequencer timed at one Liberty corner, loaded alone (scripts/flow.py).
# With both corners in one session a generated clock's latency mixes them (slow data against a
# fast strobe), so each corner gets its own session: the flow's final database, its written
# constraints (with the clock gates' data checks and the 5 % derate) and its extraction.
# Environment: SEQ_LIB, one Liberty file; SEQ_RESULTS, the flow's results folder.
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_RESULTS)/6_final.odb
read_sdc $::env(SEQ_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(SEQ_RESULTS)/6_final.spef

check_setup -verbose
report_checks -path_delay max -group_path_count 20 -format end
report_checks -path_delay min -group_path_count 20 -format end
report_checks -path_delay max
report_checks -path_delay min
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
