# the platform's script staggers taps between rows, which leaves no gap wider
# than about 13.3 um in a row pair, too narrow for a double-height cell (review
# DR3). Here every row gets its taps at the same x, one at the row's start and
# one each 27.6 um (60 sites), with one more at the row's end when the last
# would leave over 13.8 um without a tap. The kit's limit is 15 um.

set tap_master_name $::env(TAP_CELL_NAME)
set tap_pitch_um 27.6
set tap_reach_um 13.8

set db [ord::get_db]
set block [ord::get_db_block]
set master [$db findMaster $tap_master_name]
if { $master eq "NULL" } {
  utl::error FLW 9010 "tapcell: no master $tap_master_name"
}
set dbu [$block getDbUnitsPerMicron]
set pitch [expr {round($tap_pitch_um * $dbu)}]
set reach [expr {round($tap_reach_um * $dbu)}]
set tap_width [$master getWidth]

set placed 0
foreach row [$block getRows] {
  set site_width [[$row getSite] getWidth]
  if { $pitch % $site_width != 0 } {
    utl::error FLW 9011 "tapcell: the pitch is not a whole number of [$row getName]'s sites"
  }
  set box [$row getBBox]
  set x0 [$box xMin]
  set x1 [$box xMax]
  set y [$box yMin]
  set xs {}
  for { set x $x0 } { $x + $tap_width <= $x1 } { incr x $pitch } {
    lappend xs $x
  }
  if { [llength $xs] == 0 } {
    utl::error FLW 9012 "tapcell: [$row getName] is narrower than a tap"
  }
  set last [lindex $xs end]
  if { $x1 - ($last + $tap_width / 2) > $reach } {
    # the last site of the row, on the site grid
    set end_x [expr {$x0 + (($x1 - $tap_width - $x0) / $site_width) * $site_width}]
    lappend xs $end_x
  }
  foreach x $xs {
    set inst [odb::dbInst_create $block $master "TAP_${placed}"]
    $inst setOrient [$row getOrient]
    $inst setLocation $x $y
    $inst setPlacementStatus LOCKED
    incr placed
  }
}
puts "tapcell: placed $placed taps of $tap_master_name, [llength [$block getRows]] rows"
