set ::script [info script]
set ::extra_inputs {VCD}
source [file join [file dirname [info script]] design.tcl]

# ACTIVITY
# The testbench ran this very netlist, so every pin must be annotated, and run.py fails on any that is not.
read_vcd -scope power_tb/dut $::env(VCD)
report_activity_annotation

# GATED REGISTERS
# A register is gated when its clock pin is reached from the gate through buffers and inverters alone.
set gates [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*" *]
if {[llength $gates] != 1} {
  puts stderr "power.tcl: [llength $gates] clock gates in the netlist, not one"
  exit 1
}
set gate_name [get_full_name $gates]

proc behind_gate {pin gate_name} {
  while 1 {
    set driver [get_pins -quiet -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
    if {[llength $driver] != 1} { return 0 }
    set cell [get_cells -of_objects $driver]
    if {[get_full_name $cell] eq $gate_name} { return 1 }
    set pin [get_pins -of_objects $cell -filter "direction == input"]
    if {[llength $pin] != 1} { return 0 }
  }
}

set registers 0
set gated 0
foreach pin [all_registers -edge_triggered -clock_pins] {
  incr registers
  incr gated [behind_gate $pin $gate_name]
}
puts "registers = $registers"
puts "gated_registers = $gated"

report_power -digits 4
