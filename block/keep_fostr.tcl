# Keep every Fostr cell of the block as it was instantiated (first review, DR2):
# global placement's remove_buffers would delete the Schmitt buffer, whose
# Liberty function is a plain buffer, and repair would resize or buffer round
# the cells. Also keep the nets of the ports that enter through a Schmitt
# input, so that nothing is put between a port and its cell.
#
# Run before the floorplan and again after the power grid, which needs the
# cells released (release_fostr.tcl). Once supply nets exist, every Fostr
# supply pin must be on one.

set block [ord::get_db_block]
set kept 0
set has_supply 0
foreach net [$block getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    set has_supply 1
  }
}

foreach inst [$block getInsts] {
  if { ![string match fostr__* [[$inst getMaster] getName]] } {
    continue
  }
  $inst setDoNotTouch 1
  incr kept
  if { !$has_supply } {
    continue
  }
  foreach iterm [$inst getITerms] {
    set pin [[$iterm getMTerm] getName]
    if { [[$iterm getMTerm] getSigType] in {POWER GROUND} && [$iterm getNet] eq "NULL" } {
      utl::error FLW 9003 "keep_fostr: supply pin $pin of [$inst getName] is on no net"
    }
  }
}
if { $kept == 0 } {
  utl::error FLW 9001 "keep_fostr: the netlist has no fostr__* instance"
}
puts "keep_fostr: set_dont_touch on $kept Fostr instances"

set port_nets 0
foreach bterm [$block getBTerms] {
  set name [$bterm getName]
  if { [regexp {^line\[[0-7]\]$} $name] || $name eq "rst_n" } {
    [$bterm getNet] setDoNotTouch 1
    incr port_nets
  }
}
if { $port_nets != 9 } {
  utl::error FLW 9002 "keep_fostr: found $port_nets of the 9 line and rst_n port nets"
}
puts "keep_fostr: set_dont_touch on $port_nets port nets"
