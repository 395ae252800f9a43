# Sequencer sign-off timing and power: one corner a session on the routed layout
# Run by flow/flow.py: openroad -no_init -exit flow/sta.tcl, with
#   SEQ_ODB 6_final.odb, SEQ_LIB the corner's Liberty, SEQ_RCX its OpenRCX rules,
#   SEQ_SDC flow/constraint.sdc, SEQ_SPEF where the extraction goes, SEQ_MODE
#   timing | tcq | power, SEQ_VCD (power) the activity of the routed netlist.
# Prints "name = number" lines.
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# routed parasitics at the corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RCX)
write_spef $::env(SEQ_SPEF)
read_spef $::env(SEQ_SPEF)

proc fig { name value } { puts [format "%s = %.4f" $name $value] }

set mode $::env(SEQ_MODE)
if { $mode == "timing" } {
  # the clock gates: WSW AND CLK for each WCS (the SDC's checks on the gate),
  # and the rings' integrated gates (their Liberty's checks)
  set gates [wcs_gates]
  puts "wcs_gates = [llength $gates]"
  set icg [get_cells -quiet -filter "ref_name =~ *__dlclkp_*" *]
  puts "ring_gates = [llength $icg]"
  set ens [concat [lmap g $gates {lindex $g 1}] [get_pins -quiet -of_objects $icg -filter "name == GATE"]]
  foreach {dly tag} {max setup min hold} {
    set worst 1e9
    foreach en $ens {
      foreach pe [find_timing_paths -to $en -path_delay $dly] {
        set worst [expr {min($worst, [get_property $pe slack])}]
      }
    }
    fig gate_${tag}_slack_ns $worst
  }
  # slack with the SDC's 5 % derates
  fig setup_slack_ns [sta::worst_slack -max]
  fig hold_slack_ns [sta::worst_slack -min]
  # the falling-edge WSW flops: their D from the rising-edge ring (half cycle)
  set wsw_d [get_pins -of_objects [get_cells -hierarchical {wsw_*}] -filter "direction == input && name == D"]
  puts "wsw_flops = [llength $wsw_d]"
  set worst 1e9
  foreach pe [find_timing_paths -to $wsw_d -path_delay max -group_path_count 100 -endpoint_path_count 1] {
    set worst [expr {min($worst, [get_property $pe slack])}]
  }
  fig wsw_setup_slack_ns $worst
  # WD against each WCS's falling edge (the SDC's output delays on the wcs clocks)
  foreach {dly tag} {max setup min hold} {
    set worst 1e9
    foreach pe [find_timing_paths -to [get_ports {wd[*]}] -path_delay $dly -group_path_count 1000 -endpoint_path_count 8] {
      if { [string match "wcs_*" [get_name [get_property $pe endpoint_clock]]] } {
        set worst [expr {min($worst, [get_property $pe slack])}]
      }
    }
    fig wd_wcs_${tag}_slack_ns $worst
  }
  # every endpoint constrained
  set n 0
  foreach line [split [with_output_to_variable v { check_setup -verbose -unconstrained_endpoints }] "\n"] {
    if { [regexp {There are (\d+) unconstrained endpoints} $line -> k] } { set n $k }
  }
  puts "unconstrained = $n"
  # the cell area of the routed design, fill and taps aside
  set area 0.0
  foreach inst [[ord::get_db_block] getInsts] {
    set m [$inst getMaster]
    if { [$m isFiller] || [string match "*tapvpwrvgnd*" [$m getName]] } { continue }
    set area [expr {$area + [$m getWidth] * [$m getHeight]}]
  }
  set dbu [[[ord::get_db] getTech] getDbUnitsPerMicron]
  fig area_um2 [expr {$area / $dbu / $dbu}]
  # antenna check on the routed nets (its counts go to the log: ANT-0001, ANT-0002)
  check_antennas
} elseif { $mode == "tcq" } {
  # clock-to-out from the CLK port, propagated tree, each output into its
  # SDC load, without the derates (the corner's Liberty as it is)
  unset_timing_derate
  foreach port [get_ports -filter "direction == output"] {
    set name [get_full_name $port]
    if { [string match "wcs_*" $name] } { continue }
    set launch [expr {[string match "wsw_*" $name] ? 2.25 : 0.0}]
    foreach {dly tag} {max tcq_max min tcq_min} {
      set pe [lindex [find_timing_paths -to $port -path_delay $dly] 0]
      if { $pe == "" } { error "no $dly path to $name" }
      set pt [lindex [get_property $pe points] end]
      puts [format "%s %s = %.4f" $tag $name [expr {[get_property $pt arrival] - $launch}]]
    }
  }
  # WCS: each port's generated clock, CLK through the tree and the gate: WD
  # checked against its rise with no margin, and against its fall with the
  # SDC's; each check's required time and margin give the edge's arrival at the
  # port (JSON into SEQ_WCS_JSON, read by flow.py)
  set_clock_uncertainty 0.0 [get_clocks wcs_*]
  foreach c [get_clocks wcs_*] {
    set_output_delay -clock $c 0.0 -add_delay [get_ports {wd[*]}]
  }
  close [open $::env(SEQ_WCS_JSON) w]
  foreach c [get_clocks wcs_*] {
    foreach dly {max min} {
      report_checks -path_group [get_name $c] -path_delay $dly -format json -group_path_count 40 \
        -endpoint_path_count 4 >> $::env(SEQ_WCS_JSON)
    }
  }
} elseif { $mode == "power" } {
  read_vcd -scope $::env(SEQ_SCOPE) $::env(SEQ_VCD)
  report_activity_annotation
  report_power -digits 6
}
