# Timing repair after the clock tree

# Rename the tree's buffers and nets, which the tree builder names after din[0]. The final
# STA cannot find a SPEF name that holds brackets, so the whole tree would be timed without
# parasitics.
set block [ord::get_db_block]
foreach object [concat [$block getNets] [$block getInsts]] {
    set name [$object getName]
    if {[string match "clkbuf_*" $name] && [string first "\[" $name] >= 0} {
        $object rename [string map {"\[" "_" "\]" "_"} $name]
    }
}

set ::clock_tree_built 1
source $::env(TORRIX_SDC)
repair_timing_helper
detailed_placement
