# Mark every hitmr instance dont_touch before remove_buffers and repair_timing run, since
# both would otherwise remove or resize the Schmitt buffers like any other buffer.
# global_connect skips dont_touch instances (ODB-0383), so join their supply pins to
# VDD and VSS here first, and the stock pdn.tcl then adds every other cell to the same nets.
set block [ord::get_db_block]
foreach {name type} {VDD POWER VSS GROUND} {
  set net [$block findNet $name]
  if { $net == "NULL" } {
    set net [odb::dbNet_create $block $name]
  }
  $net setSpecial
  $net setSigType $type
  set supply($type) $net
}
set count 0
foreach inst [$block getInsts] {
  if { ![string match hitmr_* [[$inst getMaster] getName]] } {
    continue
  }
  foreach iterm [$inst getITerms] {
    set type [[$iterm getMTerm] getSigType]
    if { [info exists supply($type)] } {
      $iterm connect $supply($type)
      $iterm setSpecial
    }
  }
  $inst setDoNotTouch 1
  incr count
}
if { $count == 0 } {
  utl::error FLW 900 "the netlist has no hitmr instance"
}
puts "dont_touch: $count hitmr instances, supply pins joined to VDD and VSS"
