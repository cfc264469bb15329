# sta.tcl -- timing of the routed decimator at one corner, in an openroad session of its own (run by
# scripts/dec_flow.tcl, once for the slow and once for the fast corner, so that no corner's latency
# mixes with the other's). From the environment:
#   PLARVO_STA_ODB    the flow's final database (6_final.odb)
#   PLARVO_STA_LIBS   the corner's Liberty files, as the flow used them (SLOW_LIB_FILES or FAST_LIB_FILES)
#   PLARVO_STA_SDC    the committed SDC (flow/plarvo_sinc2.sdc), read with the tree built; it reads the
#                     converter's measured delays from PLARVO_* as in the flow
#   PLARVO_STA_SPEF   the flow's extraction of the routed block (6_final.spef, OpenRCX with the platform's
#                     rules, one RC corner)
# Prints OpenSTA's worst slack of each side ("worst slack max" covers setup and recovery, "min" hold and
# removal), the count of drivers that drive a load and have no parasitics, check_setup's findings between
# two marker lines, and an end line; dec_flow.tcl requires each.
foreach name {PLARVO_STA_ODB PLARVO_STA_LIBS PLARVO_STA_SDC PLARVO_STA_SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "sta.tcl: $name is not set"
    }
}
read_db $::env(PLARVO_STA_ODB)
foreach lib $::env(PLARVO_STA_LIBS) {
    read_liberty $lib
}
set ::clock_tree_built 1
read_sdc $::env(PLARVO_STA_SDC)
read_spef $::env(PLARVO_STA_SPEF)
# Every driver that the SPEF leaves out must drive nothing (an adder's unused output, the tree's dummy
# loads); one that drives a pin or a port would be timed without its wires.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
set loaded 0
foreach line [split $annotation \n] {
    if {![regexp {^\s+(\S+)$} $line -> name]} continue
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {$net in {"" NULL}} continue
    set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
                      [get_ports -quiet -of_objects $net]]
    if {[llength $loads] > 0} {
        puts "plarvo_sta: unannotated driver with loads: $name"
        incr loaded
    }
}
puts "plarvo_sta: unannotated drivers with loads = $loaded"
puts "plarvo_sta: check_setup begin"
check_setup -verbose
puts "plarvo_sta: check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -digits 4 -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -digits 4 -fields {slew cap}
puts "plarvo_sta: end"
