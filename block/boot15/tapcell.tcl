# boot15 taps, end cells and drivers

source [file join [file dirname [info script]] .. common tapcell.tcl]

set block [ord::get_db_block]
set tap_master [[ord::get_db] findMaster tap]
set endcap_master [[ord::get_db] findMaster fill_2]
set tap_width [$tap_master getWidth]
set microns [$block getDbUnitsPerMicron]

# Collect the drivers in name order, so that the placement never depends on the netlist's order
set drivers {}
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] == "bsdrv_4" } {
    lappend drivers [list [$inst getName] $inst]
  }
}
set drivers [lsort -dictionary -index 0 $drivers]
set count [llength $drivers]
if { $count == 0 } {
  error "tapcell: the block holds no bsdrv_4"
}

# Sort the rows from the bottom up
set rows {}
foreach row [$block getRows] {
  lappend rows [list [lindex [$row getOrigin] 1] $row]
}
set rows [lsort -integer -index 0 $rows]

proc instances_in_row { block y } {
  set found {}
  foreach inst [$block getInsts] {
    if { [$inst getPlacementStatus] ni {NONE UNPLACED} && [lindex [$inst getLocation] 1] == $y } {
      lappend found [list [lindex [$inst getLocation] 0] $inst]
    }
  }
  return [lsort -integer -index 0 $found]
}

# Place each driver right after a tap and a new tap right after the driver. bsdrv_4 is
# 43.2 um wide and fits between no two taps, and it holds no substrate tie near its right
# side, so the tap that follows it keeps the next cell within reach of a substrate tie.
# Step through the rows evenly and cycle through three columns, so that the drivers
# spread over the block.
set columns {0.5 0.17 0.83}
set index 0
foreach pair $drivers {
  set driver [lindex $pair 1]
  set width [[$driver getMaster] getWidth]
  set row [lindex [lindex $rows [expr { int(($index + 0.5) * [llength $rows] / $count) }]] 1]
  set y [lindex [$row getOrigin] 1]
  set row_left [[$row getBBox] xMin]
  set row_right [[$row getBBox] xMax]
  set wanted [expr { $row_left + [lindex $columns [expr { $index % 3 }]] * ($row_right - $row_left) - $width / 2 }]

  # Choose the tap whose right side lies nearest the wanted place, leaving room for the driver,
  # its new tap and the end cell
  set best ""
  foreach item [instances_in_row $block $y] {
    set inst [lindex $item 1]
    if { [$inst getMaster] != $tap_master } {
      continue
    }
    set left [expr { [lindex $item 0] + $tap_width }]
    if { $left + $width + $tap_width > $row_right - [$endcap_master getWidth] } {
      continue
    }
    if { $best == "" || abs($left - $wanted) < abs($best - $wanted) } {
      set best $left
    }
  }
  if { $best == "" } {
    error "tapcell: no room for [$driver getName] in [$row getName]"
  }

  # Remove the taps that the driver and its new tap would cover
  set span_right [expr { $best + $width + $tap_width }]
  foreach item [instances_in_row $block $y] {
    set inst [lindex $item 1]
    set left [lindex $item 0]
    if { $left < $span_right && $left + [[$inst getMaster] getWidth] > $best } {
      if { [$inst getMaster] != $tap_master } {
        error "tapcell: [$inst getName] lies where [$driver getName] goes"
      }
      odb::dbInst_destroy $inst
    }
  }

  # Place the driver and the tap after it in the row's orientation
  $driver setOrient [$row getOrient]
  $driver setLocation $best $y
  $driver setPlacementStatus FIRM
  set tap [odb::dbInst_create $block $tap_master "TAP_DRIVER_$index"]
  $tap setOrient [$row getOrient]
  $tap setLocation [expr { $best + $width }] $y
  $tap setPlacementStatus FIRM
  puts [format "tapcell: %s at (%.2f, %.2f) %s in %s" [$driver getName] \
    [expr { double($best) / $microns }] [expr { double($y) / $microns }] [$row getOrient] [$row getName]]
  incr index
}
