# global placement's remove_buffers would delete a Schmitt buffer whose input
# is not a port, because its Liberty function is a plain buffer, and
# buffer_ports would put a kit buffer in front of each Schmitt input (review
# DR2). set_dont_touch on every Fostr instance stops both. This runs before the
# floorplan and again after the power grid, for which release_fostr.tcl lets
# the cells go, and from then on every Fostr supply pin must be on a net.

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
    if { $pin in {VPWR VGND VPB VNB} && [$iterm getNet] eq "NULL" } {
      utl::error FLW 9003 "keep_fostr: supply pin $pin of [$inst getName] is on no net"
    }
  }
}
if { $kept == 0 } {
  utl::error FLW 9001 "keep_fostr: the netlist has no fostr__* instance"
}
puts "keep_fostr: set_dont_touch on $kept Fostr instances"
