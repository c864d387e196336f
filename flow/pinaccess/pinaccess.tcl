# Run by afkeep.studies.pinaccess, which sets PINACCESS_TECH_LEF, PINACCESS_LEF,
# PINACCESS_TRACKS and PINACCESS_POINTS. Points are written in database units,
# relative to the lower-left corner of their placed cell.

foreach name {PINACCESS_TECH_LEF PINACCESS_LEF PINACCESS_TRACKS PINACCESS_POINTS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "pinaccess: $name is not set"
  }
}
foreach name {PINACCESS_TECH_LEF PINACCESS_LEF PINACCESS_TRACKS} {
  if {![file readable $::env($name)]} {
    error "pinaccess: cannot read $::env($name)"
  }
}
set points_path $::env(PINACCESS_POINTS)

set_thread_count 1
read_lef $::env(PINACCESS_TECH_LEF)
read_lef $::env(PINACCESS_LEF)

set db [ord::get_db]
set tech [$db getTech]

# row cells
set masters {}
set others {}
foreach lib [$db getLibs] {
  foreach master [$lib getMasters] {
    if {[string match CORE* [$master getType]]} {
      lappend masters $master
    } else {
      lappend others $master
    }
  }
}
set taps {}
foreach master $masters {
  if {[$master getType] eq "CORE_WELLTAP"} {
    lappend taps [list [$master getName] $master]
  }
}
if {[llength $taps] == 0} {
  error "pinaccess: $::env(PINACCESS_LEF) has no CORE WELLTAP cell"
}
set tap [lindex [lsort -index 0 $taps] 0 1]
set site [$tap getSite]
if {$site eq "NULL" || $site eq ""} {
  error "pinaccess: [$tap getName] names no SITE"
}
set site_width [$site getWidth]
set height [$site getHeight]

# one row: a tap, then each other row cell followed by a tap
set sequence [list $tap]
foreach master $masters {
  if {$master eq $tap} {
    continue
  }
  if {[$master getSite] ne $site || [$master getHeight] != $height} {
    error "pinaccess: [$master getName] is not on site [$site getName]"
  }
  if {[$master getWidth] % $site_width != 0} {
    error "pinaccess: width of [$master getName] is not a whole number of sites"
  }
  lappend sequence $master $tap
}
set width 0
foreach master $sequence {
  incr width [$master getWidth]
}

set chip [odb::dbChip_create $db $tech]
set block [odb::dbBlock_create $chip pinaccess]
$block setDieArea [odb::new_Rect 0 0 $width [expr {2 * $height}]]
$block setCoreArea [odb::new_Rect 0 0 $width [expr {2 * $height}]]
set sites [expr {$width / $site_width}]
odb::dbRow_create $block row_r0 $site 0 0 R0 HORIZONTAL $sites $site_width
odb::dbRow_create $block row_mx $site 0 $height MX HORIZONTAL $sites $site_width

# placement, each signal pin on its own net
set placed {}
foreach {orient y} [list R0 0 MX $height] {
  set x 0
  set count 0
  foreach master $sequence {
    if {$master eq $tap} {
      set name "tap_${orient}_[incr count]"
    } else {
      set name "[$master getName]_$orient"
    }
    set inst [odb::dbInst_create $block $master $name]
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus PLACED
    lappend placed $inst
    incr x [$master getWidth]
    foreach iterm [$inst getITerms] {
      if {[$iterm getSigType] in {POWER GROUND}} {
        continue
      }
      set net [odb::dbNet_create $block "${name}_[[$iterm getMTerm] getName]"]
      $iterm connect $net
    }
  }
}

source $::env(PINACCESS_TRACKS)
set_routing_layers -signal Metal2-Metal5
# Metal1 is below the routing layers, so its pins are reached only by a Via1 up
pin_access -via_access_layer Metal1

# every access point by its id
set grid [$block findTrackGrid [$tech findLayer Metal2]]
if {$grid eq "NULL" || $grid eq ""} {
  error "pinaccess: $::env(PINACCESS_TRACKS) makes no Metal2 tracks"
}
set point_of [dict create]
set pin_of [dict create]
foreach ap [$block getAccessPoints] {
  set directions ""
  foreach {direction letter} {NORTH N SOUTH S EAST E WEST W UP U DOWN D} {
    if {[$ap hasAccess $direction]} {
      append directions $letter
    }
  }
  if {$directions eq ""} {
    set directions -
  }
  dict set point_of [$ap getId] [list {*}[$ap getPoint] [[$ap getLayer] getName] $directions]
  dict set pin_of [$ap getId] [$ap getMPin]
}

proc pin_points {block mpin} {
  set ids {}
  foreach ap [$block getAccessPoints] {
    if {[$ap getMPin] eq $mpin} {
      lappend ids [$ap getId]
    }
  }
  return $ids
}

# The access points of a pin are kept per pin access class, and odb gives
# no reader for that table in Tcl, so each class is found as the points that
# clearing it removes. This destroys the points, after they were read above.
set preferred [dict create]
foreach inst $placed {
  foreach iterm [$inst getITerms] {
    foreach ap [$iterm getPrefAccessPoints] {
      dict lappend preferred "[$inst getName] [[$iterm getMTerm] getName]" [$ap getId]
    }
  }
}
set class_points [dict create]
foreach master $masters {
  set classes {}
  foreach inst $placed {
    if {[$inst getMaster] eq $master && [$inst getPinAccessIdx] >= 0} {
      lappend classes [$inst getPinAccessIdx]
    }
  }
  foreach mterm [$master getMTerms] {
    foreach mpin [$mterm getMPins] {
      foreach class [lsort -integer -unique $classes] {
        set before [pin_points $block $mpin]
        $mpin clearPinAccess $class
        set after [pin_points $block $mpin]
        foreach id $before {
          if {$id ni $after} {
            dict lappend class_points "[$master getName] [$mterm getName] $class" $id
          }
        }
      }
      set left [pin_points $block $mpin]
      if {[llength $left] > 0} {
        error "pinaccess: [$master getName]/[$mterm getName] has [llength $left] access points of no placed class"
      }
    }
  }
}

set out [open $points_path.part w]
puts $out "# generated by flow/pinaccess/pinaccess.tcl from $::env(PINACCESS_LEF)"
puts $out "units [$block getDbUnitsPerMicron]"
set die [$block getDieArea]
puts $out "die [$die xMin] [$die yMin] [$die xMax] [$die yMax]"
puts $out "tracks Metal2 [$grid getGridX]"
foreach master [concat $masters $others] {
  puts $out "master [$master getName] [$master getType] [$master getWidth]"
}
foreach inst $placed {
  set name [$inst getName]
  set master [$inst getMaster]
  puts $out "inst $name [$master getName] [$inst getOrient] [$inst getLocation]"
  foreach iterm [$inst getITerms] {
    if {[$iterm getSigType] in {POWER GROUND}} {
      continue
    }
    set pin [[$iterm getMTerm] getName]
    set key "[$master getName] $pin [$inst getPinAccessIdx]"
    set ids [expr {[dict exists $class_points $key] ? [dict get $class_points $key] : {}}]
    set chosen [expr {[dict exists $preferred "$name $pin"] ? [dict get $preferred "$name $pin"] : {}}]
    foreach id $chosen {
      if {$id ni $ids} {
        error "pinaccess: the preferred access point of $name/$pin is not in its class"
      }
    }
    puts $out "pin $name $pin [llength $ids]"
    foreach id $ids {
      puts $out "point $name $pin [dict get $point_of $id] [expr {$id in $chosen}]"
    }
  }
}
puts $out "end"
close $out
file rename -force $points_path.part $points_path
