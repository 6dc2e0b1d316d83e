# Timing at one Liberty corner, or power at the typical one, on the routed sequencer

proc need {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "sta: $name is not set"
    exit 1
  }
  return $::env($name)
}

read_db [need HOGBIT_ODB]
foreach lib [need HOGBIT_LIBERTY] {
  read_liberty $lib
}
read_sdc [need HOGBIT_SDC]
read_spef [need HOGBIT_SPEF]
set_propagated_clock [all_clocks]

if {[need HOGBIT_STA_MODE] eq "timing"} {
  puts "setup_slack [worst_slack -max]"
  puts "hold_slack [worst_slack -min]"

  # Clock to output, counted from clk at the pin
  foreach port [get_ports {dac_p[*] dac_n[*] reset_top convert drive_en comp_en lift}] {
    set ends [find_timing_paths -to $port -path_delay max]
    if {[llength $ends] == 0} {
      puts "sta: no path to [get_full_name $port]"
      exit 1
    }
    set last [lindex [get_property [lindex $ends 0] points] end]
    puts "clock_to_output [get_full_name $port] [get_property $last arrival]"
  }

  check_setup -verbose
  report_checks -path_delay max -group_path_count 3
  report_checks -path_delay min -group_path_count 3
} else {
  read_vcd -scope [need HOGBIT_VCD_SCOPE] [need HOGBIT_VCD]

  # Registers: read_vcd matches ports only in the flat netlist, so each
  # register's activity from the same VCD comes in as a user setting
  proc annotate {pin activity duty} {
    set found [get_pins -quiet $pin]
    if {[llength $found] != 1} {
      puts "sta: [llength $found] pins match $pin"
      exit 1
    }
    set_power_activity -pins $found -activity $activity -duty $duty
  }
  source [need HOGBIT_REGISTER_ACTIVITY]

  # Ports and cell pins whose activity the VCD set
  set objects [concat [get_ports *] [get_pins -hierarchical *]]
  set from_vcd 0
  foreach object $objects {
    if {[lindex [get_property $object activity] 2] in {vcd user}} {
      incr from_vcd
    }
  }
  puts "vcd_annotated $from_vcd [llength $objects]"

  report_power
}
exit 0
