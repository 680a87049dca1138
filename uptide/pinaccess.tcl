# Both row flips, and both again mirrored in x as detailed placement in ORFS
# does with optimize_mirroring
set orientations {R0 N MX FS MY FN R180 S}

proc record {args} {
  global result
  puts $result [join $args " "]
  flush $result
}

proc fail {message} {
  global result
  if {[info exists result]} {
    record error $message
  }
  puts stderr "uptide-pa error: $message"
  exit 1
}

proc gcd {a b} {
  while {$b != 0} {
    lassign [list $b [expr {$a % $b}]] a b
  }
  return $a
}

proc ceil_div {a b} {
  return [expr {($a + $b - 1) / $b}]
}

proc new_block {width height} {
  global db tech
  set chip [$db getChip]
  if {$chip ne "NULL"} {
    odb::dbChip_destroy $chip
  }
  set chip [odb::dbChip_create $db $tech]
  set block [odb::dbBlock_create $chip uptide_pinaccess]
  $block setDieArea [odb::new_Rect 0 0 $width $height]
  if {[catch {source $::env(UPTIDE_PA_TRACKS)} message]} {
    fail "sourcing $::env(UPTIDE_PA_TRACKS): $message"
  }
  return $block
}

proc signal_pins {master} {
  set names {}
  foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] ni {POWER GROUND}} {
      lappend names [$mterm getName]
    }
  }
  return [lsort $names]
}

# First track and uniform pitch of one direction of a layer's grid
proc track_pattern {block layer_name axis} {
  global tech
  set layer [$tech findLayer $layer_name]
  if {$layer eq "NULL"} {
    fail "layer $layer_name is not in the technology LEF"
  }
  set grid [$block findTrackGrid $layer]
  if {$grid eq "NULL"} {
    fail "no $layer_name tracks after sourcing $::env(UPTIDE_PA_TRACKS)"
  }
  set tracks [$grid getGrid$axis]
  if {[llength $tracks] < 2} {
    fail "$layer_name has fewer than two $axis tracks"
  }
  set origin [lindex $tracks 0]
  set pitch [expr {[lindex $tracks 1] - $origin}]
  set previous $origin
  foreach track [lrange $tracks 1 end] {
    if {$track - $previous != $pitch} {
      fail "$layer_name $axis tracks are not evenly spaced ($previous, $track after pitch $pitch)"
    }
    set previous $track
  }
  return [list $origin $pitch]
}

# RUN ONE PLACEMENT
# Returns pin, count and on-track count for each pin, or "none" when drt
# stops with DRT-0073. Only the placement's own pins are put on nets,
# because drt skips unconnected pins and keeps one access table per pin for
# all instances, which the Tcl API cannot split by instance.
proc run_pins {inst pins} {
  global block on_track

  foreach pin $pins {
    set iterm [$inst findITerm $pin]
    $iterm connect [odb::dbNet_create $block "net_$pin"]
  }
  set status [catch {pin_access} message]

  foreach pin $pins {
    set count($pin) 0
    set aligned($pin) 0
  }
  set box [$inst getBBox]
  set x0 [$box xMin]
  set y0 [$box yMin]
  foreach ap [$block getAccessPoints] {
    set mpin [$ap getMPin]
    if {$mpin eq "NULL" || [$mpin getMaster] ne [$inst getMaster]} {
      fail "[$inst getName]: access point of another master"
    }
    set pin [[$mpin getMTerm] getName]
    if {![info exists count($pin)]} {
      fail "[$inst getName]: access point on $pin, which was not on a net"
    }
    lassign [$ap getPoint] x y
    set x [expr {$x0 + $x}]
    set y [expr {$y0 + $y}]
    set pin_box [[$inst findITerm $pin] getBBox]
    if {$x < [$pin_box xMin] || $x > [$pin_box xMax] || $y < [$pin_box yMin] || $y > [$pin_box yMax]} {
      fail "[$inst getName]: access point ($x, $y) lies outside pin $pin"
    }
    incr count($pin)
    if {[info exists on_track($x)]} {
      incr aligned($pin)
    }
  }

  foreach ap [$block getAccessPoints] {
    odb::dbAccessPoint_destroy $ap
  }
  set index [$inst getPinAccessIdx]
  if {$index >= 0} {
    [$inst getMaster] clearPinAccess $index
  }
  foreach iterm [$inst getITerms] {
    $iterm clearPrefAccessPoints
    set net [$iterm getNet]
    if {$net ne "NULL"} {
      $iterm disconnect
      odb::dbNet_destroy $net
    }
  }

  if {$status} {
    if {[string match "*DRT-0073*" $message]} {
      return none
    }
    fail "pin_access on [$inst getName]: $message"
  }
  set counts {}
  foreach pin $pins {
    lappend counts $pin $count($pin) $aligned($pin)
  }
  return $counts
}

# drt stops at the first pin without access, so a failing placement is run
# again one pin at a time to count every pin.
proc measure {inst pins} {
  set counts [run_pins $inst $pins]
  if {$counts ne "none"} {
    return $counts
  }
  set counts {}
  foreach pin $pins {
    set single [run_pins $inst [list $pin]]
    if {$single eq "none"} {
      lappend counts $pin 0 0
    } else {
      lappend counts {*}$single
    }
  }
  return $counts
}

# SETTINGS
foreach name {UPTIDE_PA_RESULT UPTIDE_PA_TECH_LEF UPTIDE_PA_LEFS UPTIDE_PA_TRACKS UPTIDE_PA_LAYERS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
if {[catch {open $::env(UPTIDE_PA_RESULT) w} result]} {
  set message $result
  unset result
  fail "cannot write $::env(UPTIDE_PA_RESULT): $message"
}
set_thread_count 1

# READ LEF
if {[catch {read_lef $::env(UPTIDE_PA_TECH_LEF)} message]} {
  fail "reading $::env(UPTIDE_PA_TECH_LEF): $message"
}
if {[info exists ::env(UPTIDE_PA_KIT_LEF)] && $::env(UPTIDE_PA_KIT_LEF) ne ""} {
  if {[catch {read_lef -library $::env(UPTIDE_PA_KIT_LEF)} message]} {
    fail "reading $::env(UPTIDE_PA_KIT_LEF): $message"
  }
}

set db [ord::get_db]
set tech [$db getTech]
set given {}
foreach lef [split $::env(UPTIDE_PA_LEFS) "\n"] {
  set before [$db getLibs]
  if {[catch {read_lef -library $lef} message]} {
    fail "reading $lef: $message"
  }
  foreach lib [$db getLibs] {
    if {$lib ni $before} {
      foreach master [$lib getMasters] {
        if {[$master getName] ni $given} {
          lappend given [$master getName]
        }
      }
    }
  }
}

if {[info exists ::env(UPTIDE_PA_CELL)] && $::env(UPTIDE_PA_CELL) ne ""} {
  set names [list $::env(UPTIDE_PA_CELL)]
  if {$::env(UPTIDE_PA_CELL) ni $given} {
    fail "cell $::env(UPTIDE_PA_CELL) is not in [join [split $::env(UPTIDE_PA_LEFS) "\n"] {, }]"
  }
} else {
  set names $given
}
if {[llength $names] == 0} {
  fail "no MACRO in [join [split $::env(UPTIDE_PA_LEFS) "\n"] {, }]"
}

set cells {}
foreach name $names {
  set master [$db findMaster $name]
  set pins [signal_pins $master]
  if {[llength $pins] == 0} {
    record skip $name
    continue
  }
  if {[$master getSite] eq "NULL"} {
    fail "cell $name has no SITE"
  }
  lappend cells $master $pins
}
if {[llength $cells] == 0} {
  fail "no cell with signal pins to check"
}

# FLOORPLAN
# A small block is made first to read the track pitches, which size the die
# of the block that is checked. Every instance sits on a Metal1 track in y,
# and instance k of a row is placed k * stride sites from a Metal2 track with
# a stride of 1 modulo the number of phases, so it sees phase k.
set height 0
foreach {master pins} $cells {
  set height [expr {max($height, [$master getHeight])}]
}
set margin [expr {4 * $height}]

set block [new_block $margin $margin]
set pattern [concat [track_pattern $block Metal2 X] [track_pattern $block Metal1 Y]]
lassign $pattern m2_origin m2_pitch m1_origin m1_pitch

set row_step [expr {$m1_pitch * [ceil_div [expr {2 * $height}] $m1_pitch]}]
set die_width 0
foreach {master pins} $cells {
  set site_width [[$master getSite] getWidth]
  set cell_sites [ceil_div [$master getWidth] $site_width]
  set repeat [expr {$site_width * $m2_pitch / [gcd $site_width $m2_pitch]}]
  set phases [expr {$repeat / $site_width}]
  set stride [expr {$phases * [ceil_div $cell_sites $phases] + 1}]
  set row_x [expr {$m2_origin + $repeat * [ceil_div [expr {$margin - $m2_origin}] $repeat]}]
  set row_end [expr {$row_x + (($phases - 1) * $stride + $cell_sites) * $site_width}]
  set die_width [expr {max($die_width, $row_end + $margin)}]
  dict set layout [$master getName] [list $site_width $cell_sites $phases $stride $row_x]
}
set row_y [expr {$m1_origin + $m1_pitch * [ceil_div [expr {$margin - $m1_origin}] $m1_pitch]}]
set rows [expr {[llength $cells] / 2 * [llength $orientations] / 2}]
set die_height [expr {$row_y + $rows * $row_step + $margin}]

set block [new_block $die_width $die_height]
if {[concat [track_pattern $block Metal2 X] [track_pattern $block Metal1 Y]] ne $pattern} {
  fail "tracks of the checked block differ from those of the sizing block"
}
if {[catch {set_routing_layers -signal $::env(UPTIDE_PA_LAYERS)} message]} {
  fail "set_routing_layers -signal $::env(UPTIDE_PA_LAYERS): $message"
}
set block_grid [[$block findTrackGrid [$tech findLayer Metal2]] getGridX]
foreach x $block_grid {
  set on_track($x) 1
}
record grid [$tech getDbUnitsPerMicron] $m2_origin $m2_pitch $m1_origin $m1_pitch

set placements {}
set cell_index 0
foreach {master pins} $cells {
  set name [$master getName]
  lassign [dict get $layout $name] site_width cell_sites phases stride row_x
  record cell $name $site_width $cell_sites $phases [join $pins ,]

  foreach {orient def_orient} $orientations {
    for {set k 0} {$k < $phases} {incr k} {
      set inst [odb::dbInst_create $block $master "p${cell_index}_${def_orient}_$k"]
      $inst setOrient $orient
      $inst setLocation [expr {$row_x + $k * $stride * $site_width}] $row_y
      $inst setPlacementStatus PLACED
      lappend placements $inst $def_orient $k $pins
    }
    incr row_y $row_step
  }
  incr cell_index
}

# PIN ACCESS
set first {}
foreach {inst def_orient k pins} $placements {
  set counts [measure $inst $pins]
  if {$first eq ""} {
    set first [list $inst $pins $counts]
  }
  set box [$inst getBBox]
  set x [$box xMin]
  set y [$box yMin]
  set phase [expr {($x - $m2_origin) % $m2_pitch}]
  set name [[$inst getMaster] getName]
  foreach {pin count aligned} $counts {
    record ap $name $def_orient $k $x $y $phase $pin $count $aligned
  }
}

# The first placement is run again, so that state left behind by clearing
# the access points would show up as a changed count.
lassign $first inst pins counts
set again [measure $inst $pins]
if {$again ne $counts} {
  fail "[$inst getName] gave {$counts} first and {$again} when run again"
}
record done [expr {[llength $placements] / 4}]
close $result
exit 0
