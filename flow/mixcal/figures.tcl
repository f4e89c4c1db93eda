# mixcal's routed design at one library corner: slack, clock-to-output delays, and power at typ
foreach name {FIGURES_CORNER FIGURES_LIB FIGURES_RESULTS FIGURES_SDC FIGURES_OUT} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts stderr "figures.tcl: $name is not set"
    exit 1
  }
}
set corner $::env(FIGURES_CORNER)
set results $::env(FIGURES_RESULTS)

# The load is set by the SDC, so the SPEF is read after it.
read_liberty $::env(FIGURES_LIB)
read_db $results/6_final.odb
read_sdc $::env(FIGURES_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set out [open $::env(FIGURES_OUT).part w]
puts $out "corner = $corner"

proc figure { name value } {
  global out
  if { ![string is double -strict $value] } {
    puts stderr "figures.tcl: $name is not a number ($value)"
    exit 1
  }
  puts $out [format "%s = %.4f" $name $value]
}

# worst slack of every check: setup, hold, recovery, removal and the ports
figure setup_slack_ns [sta::worst_slack -max]
figure hold_slack_ns [sta::worst_slack -min]

proc path_points { from to delay } {
  set ends [find_timing_paths -from $from -to $to -path_delay $delay]
  if { [llength $ends] != 1 } {
    puts stderr "figures.tcl: no $delay path from [get_full_name $from] to [get_full_name $to]"
    exit 1
  }
  return [get_property [lindex $ends 0] points]
}

# Arrivals count from the clk edge at the port, so they hold the clock tree's latency.
set launch [all_registers -clock_pins]
foreach port [get_ports {lo_code[*] trim_sign trim_mag[*]}] {
  set name [get_full_name $port]
  foreach delay {max min} {
    set points [path_points $launch $port $delay]
    figure "clk_to_out_${delay}_ns.$name" [get_property [lindex $points end] arrival]
  }
}

# lo to lo_code, the path after done; from the port, without the driver's delay
foreach bit {0 1 2 3} {
  set from [get_ports "lo\[$bit\]"]
  set to [get_ports "lo_code\[$bit\]"]
  foreach delay {max min} {
    set points [path_points $from $to $delay]
    set start [get_property [lindex $points 0] arrival]
    set end [get_property [lindex $points end] arrival]
    figure "lo_path_${delay}_ns.lo_code\[$bit\]" [expr {$end - $start}]
  }
}

# cells and area, fill left out
if { $corner == "typ" } {
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set cells 0
  set area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [$master isFiller] } {
      continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  }
  figure cells $cells
  figure cell_area_um2 $area
}

close $out

# power at typ
# Default activity first, as the flow's own report takes it. Then the state after done, in
# which only the clock toggles, so every register output and input is static except the LO code.
# OpenSTA takes the clock's activity from its definition and refuses one on a clock port. The
# LO code's 0.4 transitions a cycle (4 changes in 10 cycles a bit) is an upper estimate, and is
# set on every cell output between lo and lo_code because propagation through the multiplexer
# would halve it.
if { $corner == "typ" } {
  set stem [file rootname $::env(FIGURES_OUT)]
  report_power -format json -digits 6 > $stem.power_default.json

  set_power_activity -input -activity 0 -duty 0.5
  set_power_activity -input_ports [get_ports {lo[*]}] -activity 0.4 -duty 0.5
  set_power_activity -pins [get_pins -of_objects [all_registers] -filter "direction == output"] \
    -activity 0 -duty 0.5

  set registers [all_registers]
  set cone {}
  set frontier {}
  foreach port [get_ports {lo[*]}] {
    lappend frontier [get_nets [get_full_name $port]]
  }
  while { [llength $frontier] > 0 } {
    set next {}
    foreach net $frontier {
      foreach load [get_pins -quiet -of_objects $net -filter "direction == input"] {
        set inst [get_cells -of_objects $load]
        if { [lsearch -exact $registers $inst] >= 0 } {
          puts stderr "figures.tcl: lo reaches register [get_full_name $inst]"
          exit 1
        }
        foreach pin [get_pins -of_objects $inst -filter "direction == output"] {
          if { [lsearch -exact $cone $pin] < 0 } {
            lappend cone $pin
            lappend next [get_nets -of_objects $pin]
          }
        }
      }
    }
    set frontier $next
  }
  foreach port [get_ports {lo_code[*]}] {
    set driver [get_pins -of_objects [get_nets [get_full_name $port]] -filter "direction == output"]
    if { [llength $driver] != 1 || [lsearch -exact $cone $driver] < 0 } {
      puts stderr "figures.tcl: [get_full_name $port] is not driven from lo"
      exit 1
    }
  }
  set_power_activity -pins $cone -activity 0.4 -duty 0.5
  puts "lo to lo_code: [llength $cone] cell outputs"

  # After done the clock gate's enable latch holds 0, so the gated clock and every flip-flop
  # behind it are static. Its output is set as a constant 0 by activity; case analysis on it
  # makes OpenSTA's power report crash here.
  set gate [get_cells -quiet -filter "ref_name =~ sg13g2_dl*" *clock_enable*]
  if { [llength $gate] != 1 } {
    puts stderr "figures.tcl: [llength $gate] clock gate latches, expected 1"
    exit 1
  }
  set_power_activity -pins [get_pins -of_objects $gate -filter "direction == output"] \
    -activity 0 -duty 0
  report_activity_annotation
  report_power -format json -digits 6 > $stem.power_after_done.json
}

file rename -force $::env(FIGURES_OUT).part $::env(FIGURES_OUT)
