# Worst slack at one corner

read_liberty $::env(SLACK_LIBERTY)
read_verilog $::env(SLACK_RESULTS)/6_final.v
link_design sar_cal
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]

# Annotate the routed nets
# The SPEF is OpenRCX's extraction in the flow's last step, from the
# platform's single set of nominal rules, so both corners see the same RC.
read_spef $::env(SLACK_RESULTS)/6_final.spef
report_parasitic_annotation -report_unannotated
check_setup -verbose

# Report the worst paths, then the two figures
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
