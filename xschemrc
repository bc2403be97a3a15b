set project [file dirname [file normalize [info script]]]

# KIT
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} { set env(PDK_ROOT) /opt/pdk }
if {![info exists env(PDK)] || $env(PDK) eq {}} { set env(PDK) sky130A }
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# PROJECT
append XSCHEM_LIBRARY_PATH :$project/cells

# NETLIST
# We keep the symbols' simulation format: the kit's lvs_format writes m= alone and drops ad, as, pd and ps.
set top_is_subckt 1
set lvs_netlist 0

# BATCH
# Batch runs that start in the same second share temporary names, so we keep undo in memory and open no
# TCP port for bespice.
set undo_type memory
set bespice_listen_port {}

# LOAD CHECK
# xschem skips a record that it cannot read, warns, and netlists the rest with exit 0. A netlist run ends
# with `--command check_records`, which exits 1 when xschem loaded fewer instances or wires than the file holds.
proc check_records {} {
  set schematic [xschem get schname]
  set file [open $schematic]
  set text [read $file]
  close $file
  set instances [regexp -all -line {^C \{} $text]
  set wires [regexp -all -line {^N } $text]
  set loaded_instances [xschem get instances]
  set loaded_wires [xschem get wires]
  if {$loaded_instances != $instances || $loaded_wires != $wires} {
    puts stderr "check_records: $schematic: loaded $loaded_instances of $instances instances and\
      $loaded_wires of $wires wires"
    exit 1
  }
}
