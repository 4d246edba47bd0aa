# global_connect skips an instance marked do-not-touch (ODB-0383), which would
# leave the Fostr cells' VPWR, VGND, VPB and VNB on no net. Release them for the
# power grid step only; keep_fostr.tcl marks them again after it.

set released 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match fostr__* [[$inst getMaster] getName]] } {
    $inst setDoNotTouch 0
    incr released
  }
}
puts "release_fostr: released $released Fostr instances for global_connect"
