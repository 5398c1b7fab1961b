# ----------------------------------------------------------------------------------------------
# flow/report.tcl: slack, power, area and cells of the routed logic
# ----------------------------------------------------------------------------------------------
# Run by flow/run.py through the flow's `run` target (its variables: CORNERS, SDC_FILE, ...).
# Prints "kilnpll KEY [CORNER] VALUE [UNIT]" lines; full paths go to $::env(KILNPLL_PATHS).
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(PLATFORM_TCL)
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# parasitics: the flow's OpenRCX extraction (platform rcx_patterns.rules, its one RC set) of the
# routed design, for both corners
read_spef $::env(RESULTS_DIR)/6_final.spef

proc ps { t } { return [format %.3f [expr {$t * 1e12}]] }

# drivers with no parasitics: only those whose net has no load may stay so
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set unannotated 0
foreach line [split [sta::redirect_string_end] "\n"] {
  set name [string trim $line]
  if { $name == "" || [string match "Found *" $name] } { continue }
  set pin [get_pins -quiet $name]
  if { $pin != "" } {
    set net [get_nets -quiet -of_objects $pin]
  } else {
    set net [get_nets -quiet $name]
  }
  if { $net != "" && $net != "NULL" && [llength [get_pins -quiet -of_objects $net]] > 1 } { incr unannotated }
}
puts "kilnpll unannotated_loaded_drivers $unannotated"

set paths [open $::env(KILNPLL_PATHS) w]
proc to_paths { args } {
  sta::redirect_string_begin
  report_checks {*}$args -format full_clock_expanded -fields {slew cap fanout} -digits 2
  puts $::paths [sta::redirect_string_end]
}

foreach corner $::env(CORNERS) {
  foreach {key delay} {setup_slack max hold_slack min} {
    set worst ""
    foreach pe [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack \
                  -group_path_count 1] {
      if { $worst == "" || [$pe slack] < $worst } { set worst [$pe slack] }
    }
    if { $worst == "" } { error "no $delay path at $corner" }
    puts "kilnpll $key $corner [ps $worst] ps"
    puts $paths "==== worst $delay path of each path group, $corner"
    to_paths -path_delay $delay -scenes $corner
  }

  # the Gray bits: each endpoint timed against the max delay
  set n 0
  set worst ""
  foreach pe [find_timing_paths -from [get_clocks DIV] -to [get_clocks REF] -path_delay max \
                -scenes $corner -group_path_count 1000 -endpoint_path_count 1] {
    if { ![$pe is_path_delay] } { continue }
    incr n
    if { $worst == "" || [$pe slack] < $worst } { set worst [$pe slack] }
  }
  puts "kilnpll gray_max_delay_paths $corner $n"
  if { $n > 0 } { puts "kilnpll gray_slack $corner [ps $worst] ps" }
  puts $paths "==== DIV -> REF (the Gray bits), $corner"
  to_paths -from [get_clocks DIV] -to [get_clocks REF] -scenes $corner -group_path_count 1000 \
    -endpoint_path_count 1

  # the half-cycle path into rel_early: captured on REF's falling edge
  set pe [lindex [find_timing_paths -to [get_pins {u_seq.rel_early*/D}] -path_delay max \
                    -scenes $corner] 0]
  if { $pe == "" } { error "no path into rel_early at $corner" }
  puts "kilnpll rel_early_capture $corner [ps [[$pe target_clk_edge] time]] ps"
  puts "kilnpll rel_early_slack $corner [ps [$pe slack]] ps"
  puts $paths "==== into rel_early (half cycle), $corner"
  to_paths -to [get_pins {u_seq.rel_early*/D}] -scenes $corner
}
puts "kilnpll ref_period [ps [[get_clocks REF] period]] ps"
close $paths

# power: fast corner; every input toggles 0.1 times per REF cycle, clocks at their SDC rates,
# activity propagated through the logic
set_power_activity -input -activity 0.1 -duty 0.5 -clock [get_clocks REF]
set power [sta::design_power [sta::find_scene fast]]
puts "kilnpll power fast [format %.6f [expr {[lindex $power 3] * 1e3}]] mW"

# floorplan and cells: standard cells, tap cells and fill cells apart
set block [ord::get_db_block]
foreach {key rect} [list die [$block getDieArea] core [$block getCoreArea]] {
  set w [ord::dbu_to_microns [$rect dx]]
  set h [ord::dbu_to_microns [$rect dy]]
  puts "kilnpll ${key}_size $w $h um"
}
set cells 0
set taps 0
set fills 0
set other 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set type [$master getType]
  if { $type == "CORE_WELLTAP" || [string match "ENDCAP*" $type] } {
    incr taps
  } elseif { $type == "CORE_SPACER" } {
    incr fills
  } elseif { [string match "CORE*" $type] } {
    incr cells
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] \
                              * [ord::dbu_to_microns [$master getHeight]]}]
  } else {
    incr other
  }
}
puts "kilnpll cells $cells"
puts "kilnpll tap_cells $taps"
puts "kilnpll fill_cells $fills"
puts "kilnpll other_instances $other"
puts "kilnpll cell_area [format %.3f $area] um2"
