# Fix one Schmitt buffer under a TopMetal1 stripe of each supply, in the middle double row,
# so that the grid's via stacks land on its middle VDD rail and on its lower and upper VSS rails.
set block [ord::get_db_block]
set core [$block getCoreArea]
set site_width [ord::microns_to_dbu 0.48]

proc stripe_centre { block core net } {
  foreach swire [[$block findNet $net] getSWires] {
    foreach wire [$swire getWires] {
      if { [$wire isVia] || [[$wire getTechLayer] getName] != "TopMetal1" } {
        continue
      }
      if { [$wire getDY] > [$wire getDX] && [$wire xMin] > [$core xMin]
           && [$wire xMax] < [$core xMax] } {
        lappend centres [expr { ([$wire xMin] + [$wire xMax]) / 2 }]
      }
    }
  }
  if { ![info exists centres] } {
    utl::error FLW 901 "the grid has no TopMetal1 stripe of $net inside the core"
  }
  return [lindex [lsort -integer $centres] 0]
}

set double_rows {}
foreach row [$block getRows] {
  if { [[$row getSite] getName] == "hitmr_dbl" } {
    lappend double_rows $row
  }
}
set row [lindex $double_rows [expr { [llength $double_rows] / 2 }]]
lassign [$row getOrigin] row_x row_y

set buffers {}
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] == "hitmr_stbuf_1" } {
    lappend buffers [$inst getName]
  }
}
set buffers [lsort $buffers]
foreach net {VDD VSS} name [lrange $buffers 0 1] {
  set inst [$block findInst $name]
  set centre [stripe_centre $block $core $net]
  set width [[$inst getMaster] getWidth]
  set steps [expr { round(double($centre - $width / 2 - $row_x) / $site_width) }]
  set x [expr { $row_x + $steps * $site_width }]
  $inst setOrient [$row getOrient]
  $inst setLocation $x $row_y
  $inst setPlacementStatus FIRM
  puts "under_stripe: $name fixed at ([ord::dbu_to_microns $x], [ord::dbu_to_microns $row_y])\
 [$row getOrient] under the $net stripe at x = [ord::dbu_to_microns $centre]"
}
