# Routed decimator figures

proc fail {reason} {
    puts "flow: $reason"
    exit 1
}

# Load the routed design at both corners
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach file $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $file
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb

# Read the constraints against the built tree, then the extracted parasitics
set ::clock_tree_built 1
source $::env(DECIMATOR_SDC)
set spef $::env(RESULTS_DIR)/6_final.spef
if {![file exists $spef]} {
    fail "no parasitics in $spef"
}
read_spef $spef

# Report the worst slacks
foreach corner $::env(CORNERS) {
    set setup [worst_slack -corner $corner -max]
    set hold [worst_slack -corner $corner -min]
    foreach slack [list $setup $hold] {
        if {![string is double -strict $slack] || abs($slack) > 1e3} {
            fail "no timed path at the $corner corner"
        }
    }
    puts "corner $corner"
    puts [format "setup_slack_ns = %.3f" $setup]
    puts [format "hold_slack_ns = %.3f" $hold]
}
