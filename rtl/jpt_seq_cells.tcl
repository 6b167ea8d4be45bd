# The netlist written here is generated at build time from the routed
# sequencer of the build's own flow run and is never edited by hand.
set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set routed build/seq/flow/results/sky130hd/jpt_seq/base/6_final.odb
set output build/seq/jpt_seq_cells.sp
set ports {AVDD AVSS PWRUP CLK AMB_EN READY FASTCHG PRECHG AMB_SAMPLE LED_ON AMB_MODE}

# LOAD
read_db $routed
set block [ord::get_db_block]

# SUPPLIES
# The flow names its grid VDD and VSS, with VPWR and VPB on VDD and VGND and
# VNB on VSS.
foreach old {VDD VSS} new {AVDD AVSS} {
  set net [$block findNet $old]
  if {$net eq "NULL"} {
    error "$routed has no net $old"
  }
  $net rename $new
  [$block findBTerm $old] rename $new
}

# NAMES
# Brackets and dollar signs are not safe in ngspice, so bus bits become count_0
# and any other character outside words becomes an underscore.
proc spice_name {name} {
  set name [string map {\\ {}} $name]
  regsub -all {\[([0-9]+)\]} $name {_\1} name
  regsub -all {[^A-Za-z0-9_]} $name _ name
  return $name
}

foreach kind {Nets Insts} {
  set taken {}
  foreach object [$block get$kind] {
    set name [spice_name [$object getName]]
    if {[dict exists $taken [string tolower $name]]} {
      error "two [string tolower $kind] map to $name"
    }
    dict set taken [string tolower $name] 1
    if {$name ne [$object getName]} {
      $object rename $name
    }
  }
}

# WRITE
# Fill cells are left out because they contain no devices. Tap cells stay, as
# empty subcircuits of the kit.
write_cdl -masters $cells/spice/sky130_fd_sc_hd.spice $output.cdl

# write_cdl sorts the ports by name, so the header is replaced to give the
# project's port order and the subcircuit name of the d_cosim view. A long
# header goes on over continuation lines, which are read into it.
set source [open $output.cdl r]
set text [read $source]
close $source
file delete $output.cdl

set lines {}
set header {}
foreach line [split [string trimright $text] "\n"] {
  if {[regexp -nocase {^\.SUBCKT\s+jpt_seq\s+(.*)$} $line -> written]} {
    set header $written
    continue
  }
  if {$header ne {}} {
    if {[regexp {^\+\s*(.*)$} $line -> more]} {
      append header " $more"
      continue
    }
    if {[lsort $header] ne [lsort $ports]} {
      error "routed ports are $header, expected $ports"
    }
    lappend lines ".subckt JPT_SEQ $ports"
    set header {}
  }
  if {[regexp -nocase {^\.ENDS} $line]} {
    set line ".ends JPT_SEQ"
  }
  lappend lines $line
}
if {[lsearch -regexp $lines {^\.subckt JPT_SEQ }] < 0} {
  error "no subcircuit jpt_seq in [file tail $output].cdl"
}
set sink [open $output w]
puts $sink [join $lines "\n"]
close $sink
