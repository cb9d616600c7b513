# Routed logic timed at one corner with the flow's parasitics and a 5 % derate

foreach name {CORNER LIBERTY ODB SPEF SDC} {
  set $name $::env(TIMING_$name)
}

read_liberty $LIBERTY
read_db $ODB
read_sdc $SDC
set_propagated_clock [all_clocks]
read_spef $SPEF
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# constraints
# The asynchronous pins carry a bound instead of an input delay, so that
# check is left out.
if {![check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock \
        -loops -generated_clocks]} {
  error "check_setup found a gap in the constraints at $CORNER"
}

# parasitics
# The adders' unused SUM and COUT pins drive nets with no load, which the
# extraction skips. A loaded net without parasitics stops the run.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
if {![regexp {Found 0 partially unannotated drivers} $annotation]} {
  error "partially annotated drivers at $CORNER"
}
set bare 0
foreach line [split $annotation "\n"] {
  if {[regexp {^ (\S+)$} $line -> pin]} {
    set net [get_nets -quiet -of_objects [get_pins $pin]]
    if {$net eq "" || $net eq "NULL"} {
      continue
    }
    set ends [expr {[llength [get_pins -of_objects $net]]
                    + [llength [get_ports -quiet -of_objects $net]]}]
    if {$ends > 1} {
      puts "no parasitics on [get_full_name $net], driven by $pin"
      incr bare
    }
  }
}
if {$bare > 0} {
  error "$bare loaded drivers without parasitics at $CORNER"
}

# reports
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# The bound on the asynchronous pins sets the worst setup slack, so the
# clocked paths are printed on their own. Path ends die with the next search,
# so their slacks are read at once.
set comparator_inputs [get_ports {up dn b}]
set clocked ""
foreach path_end [find_timing_paths -path_delay max \
                    -from [concat [all_registers -clock_pins] $comparator_inputs]] {
  set slack [get_property $path_end slack]
  if {$clocked eq "" || $slack < $clocked} {
    set clocked $slack
  }
}

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach value [list $setup $hold $clocked] {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    error "no constrained path at $CORNER"
  }
}
puts [format "worst setup slack %.4f" $setup]
puts [format "worst hold slack %.4f" $hold]
puts [format "clocked setup slack %.4f" $clocked]
