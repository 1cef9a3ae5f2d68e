# one corner a session, so that no clock latency mixes corners

set results $::env(ENC_RESULTS)
set corner $::env(ENC_CORNER)

read_liberty $::env(ENC_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

if {$corner eq "typical"} {
  # activity from a gate-level run of the routed netlist, random thermometer codes at 10 MS/s
  read_vcd -scope alltap_enc_activity_tb/dut $::env(ENC_VCD)
  puts "power"
  report_power -digits 6

  puts "antenna"
  check_antennas

  # a signal net with two or more terminals and no wire was never routed
  set unrouted 0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ne "SIGNAL"} { continue }
    set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terminals >= 2 && [$net getWire] eq "NULL"} { incr unrouted }
  }
  puts "unrouted nets $unrouted"

  set cells 0
  foreach inst [[ord::get_db_block] getInsts] {
    if {![regexp {__(fill|tap|decap)} [[$inst getMaster] getName]]} { incr cells }
  }
  puts "logic cells $cells"
}
