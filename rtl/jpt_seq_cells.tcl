# The netlist written here is generated at build time from the synthesised
# sequencer and is never edited by hand.
set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set output build/seq/jpt_seq_cells.sp
set ports {AVDD AVSS PWRUP CLK READY FASTCHG}

# LOAD
read_lef $cells/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $cells/lef/sky130_fd_sc_hd.lef
read_liberty $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog build/seq/jpt_seq_synth.v
link_design jpt_seq

# SUPPLIES
set block [ord::get_db_block]
foreach name {AVDD AVSS} type {POWER GROUND} {
  set net [odb::dbNet_create $block $name]
  $net setSpecial
  $net setSigType $type
  odb::dbBTerm_create $net $name
}
add_global_connection -net AVDD -pin_pattern {^VPWR$} -power
add_global_connection -net AVDD -pin_pattern {^VPB$}
add_global_connection -net AVSS -pin_pattern {^VGND$} -ground
add_global_connection -net AVSS -pin_pattern {^VNB$}
global_connect

# WRITE
write_cdl -masters $cells/spice/sky130_fd_sc_hd.spice $output.cdl

# write_cdl sorts the ports by name, so the header is replaced to give the
# project's port order and the subcircuit name of the d_cosim view.
set source [open $output.cdl r]
set text [read $source]
close $source
file delete $output.cdl

set lines {}
foreach line [split [string trimright $text] "\n"] {
  if {[regexp -nocase {^\.SUBCKT\s+jpt_seq\s} $line]} {
    set line ".subckt JPT_SEQ $ports"
  } elseif {[regexp -nocase {^\.ENDS} $line]} {
    set line ".ends JPT_SEQ"
  }
  lappend lines $line
}
set sink [open $output w]
puts $sink [join $lines "\n"]
close $sink
