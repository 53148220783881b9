# Routed timing at each corner

# Load the routed design with both corners' Liberty
read_db $::env(CINDEL_ODB)
define_corners slow fast
read_liberty -corner slow $::env(CINDEL_SLOW_LIB)
read_liberty -corner fast $::env(CINDEL_FAST_LIB)

# Read the constraints on the built tree between two reads of the flow's
# extraction, since a load set before the parasitics is timed wrongly until
# they are read again
read_spef $::env(CINDEL_SPEF)
set ::clock_tree_built 1
source $::env(CINDEL_SDC)
read_spef $::env(CINDEL_SPEF)

# Check the constraints
check_setup -verbose

# Report each corner's worst setup and hold slack in ns
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    foreach {check side} {setup max hold min} {
        set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]
        puts "slack $corner $check [format %.4f $slack]"
    }
}

# Show the worst paths
report_checks -path_delay max -group_path_count 1 -digits 3
report_checks -path_delay min -group_path_count 1 -digits 3
