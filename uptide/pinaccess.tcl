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

# ACCESS POINTS
proc connect_pins {targets} {
  global block
  foreach {inst pin} $targets {
    [$inst findITerm $pin] connect [odb::dbNet_create $block "net_[$inst getName]_$pin"]
  }
}

# Removes every access point, access table and net that a run left behind
proc clear_block {} {
  global block
  foreach ap [$block getAccessPoints] {
    odb::dbAccessPoint_destroy $ap
  }
  foreach inst [$block getInsts] {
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
  }
}

# Returns ok, or stopped with the inst/pin names that drt gave in DRT-0073.
# drt logs every pin without access before it stops, so the names come from
# the log.
proc run_pin_access {} {
  utl::teeStringBegin
  set status [catch {pin_access} message]
  set log [utl::teeStringEnd]
  if {!$status} {
    return [list ok {}]
  }
  if {![string match "*DRT-0073*" $message]} {
    fail "pin_access: $message"
  }
  set named {}
  foreach {line name pin} [regexp -all -inline -line {No access point for (\S+)/(\S+) \(} $log] {
    lappend named $name/$pin
  }
  return [list stopped $named]
}

# Returns inst, pin, count and on-track count for each target pair of inst
# and pin. drt gives each unique instance an access table of its own, at the
# instance's pin access index, so the access points of a target are those
# that go when its master pin's table at that index is cleared. Two target
# instances at one index could not be told apart, and an access point left
# over belongs to no target, so either fails the run.
proc collect {targets} {
  global block on_track

  set owners {}
  foreach {inst pin} $targets {
    set index [$inst getPinAccessIdx]
    if {$index < 0} {
      fail "[$inst getName] has no pin access index after pin_access"
    }
    set key "[[$inst getMaster] getName] $index"
    if {[dict exists $owners $key] && [dict get $owners $key] ne $inst} {
      fail "[$inst getName] and [[dict get $owners $key] getName] share pin access index $index,\
            so their access points cannot be told apart"
    }
    dict set owners $key $inst
  }

  set points {}
  foreach ap [$block getAccessPoints] {
    set mpin [$ap getMPin]
    if {$mpin eq "NULL"} {
      fail "access point on no cell pin"
    }
    dict set points $ap [list [$mpin getMaster] [[$mpin getMTerm] getName] [$ap getPoint]]
  }

  set counts {}
  foreach {inst pin} $targets {
    set index [$inst getPinAccessIdx]
    foreach mpin [[[$inst getMaster] findMTerm $pin] getMPins] {
      $mpin clearPinAccess $index
    }
    set left {}
    foreach ap [$block getAccessPoints] {
      dict set left $ap 1
    }

    set box [$inst getBBox]
    set pin_box [[$inst findITerm $pin] getBBox]
    set count 0
    set aligned 0
    dict for {ap point} $points {
      if {[dict exists $left $ap]} {
        continue
      }
      lassign $point master name xy
      if {$master ne [$inst getMaster] || $name ne $pin} {
        fail "[$inst getName]: clearing $pin removed an access point of [$master getName] $name"
      }
      lassign $xy x y
      set x [expr {[$box xMin] + $x}]
      set y [expr {[$box yMin] + $y}]
      if {$x < [$pin_box xMin] || $x > [$pin_box xMax] || $y < [$pin_box yMin] || $y > [$pin_box yMax]} {
        fail "[$inst getName]: access point ($x, $y) lies outside pin $pin"
      }
      incr count
      if {[info exists on_track($x)]} {
        incr aligned
      }
    }
    set points [dict filter $points script {ap point} {dict exists $left $ap}]
    lappend counts $inst $pin $count $aligned
  }

  if {[dict size $points] > 0} {
    set stray [lindex [dict values $points] 0]
    fail "[dict size $points] access points belong to no pin on a net, one on\
          [[lindex $stray 0] getName] [lindex $stray 1]"
  }
  return $counts
}

# SHARED RUN
# Returns inst, pin, count and on-track count for each target pair, with a
# count of 0 for a pin that drt stopped on with DRT-0073. Such pins are taken
# off their nets and the others run again, because drt writes no access
# point once it stops.
proc run_shared {targets} {
  set stopped {}
  set counts {}
  while {1} {
    set live {}
    set names {}
    foreach {inst pin} $targets {
      if {"[$inst getName]/$pin" ni $stopped} {
        lappend live $inst $pin
        lappend names [$inst getName]/$pin
      }
    }
    if {[llength $live] == 0} {
      break
    }

    connect_pins $live
    lassign [run_pin_access] status named
    if {$status eq "ok"} {
      set counts [collect $live]
      clear_block
      break
    }
    clear_block

    set added 0
    foreach name $named {
      if {$name ni $names} {
        fail "drt named $name in DRT-0073, which is not a pin on a net in this run"
      }
      if {$name ni $stopped} {
        lappend stopped $name
        incr added
      }
    }
    if {$added == 0} {
      fail "pin_access stopped with DRT-0073 but named none of the [llength $names] pins on nets"
    }
  }

  foreach {inst pin} $targets {
    if {"[$inst getName]/$pin" in $stopped} {
      lappend counts $inst $pin 0 0
    }
  }
  return $counts
}

# ONE PLACEMENT
# Returns pin, count and on-track count for each pin of one placement, with
# all its pins on nets at once as in a block. When drt stops, each pin is
# run again alone.
proc measure {inst pins} {
  set targets {}
  foreach pin $pins {
    lappend targets $inst $pin
  }
  connect_pins $targets
  lassign [run_pin_access] status named
  set counts {}
  if {$status eq "ok"} {
    set counts [collect $targets]
  }
  clear_block
  if {$status ne "ok"} {
    foreach pin $pins {
      lappend counts {*}[run_shared [list $inst $pin]]
    }
  }

  set result {}
  foreach {target pin count aligned} $counts {
    lappend result $pin $count $aligned
  }
  return $result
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

if {[info exists ::env(UPTIDE_PA_CELLS)] && $::env(UPTIDE_PA_CELLS) ne ""} {
  set names [split $::env(UPTIDE_PA_CELLS) "\n"]
  foreach name $names {
    if {$name ni $given} {
      fail "cell $name is not in [join [split $::env(UPTIDE_PA_LEFS) "\n"] {, }]"
    }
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
# drt spends most of a pin_access call on access patterns, which pair the
# access points of the pins of an instance and which this check does not
# use. Pins are therefore measured in rounds, one for each pin of a cell,
# and a round puts that pin of every placement of the cell on a net of its
# own. One call then covers all placements and finds nothing to pair.
set measured {}
foreach {master pins} $cells {
  foreach pin $pins {
    set targets {}
    foreach {inst def_orient k placed_pins} $placements {
      if {[$inst getMaster] eq $master} {
        lappend targets $inst $pin
      }
    }
    foreach {inst target_pin count aligned} [run_shared $targets] {
      dict set measured [$inst getName] $target_pin [list $count $aligned]
    }
  }
}

set first {}
foreach {inst def_orient k pins} $placements {
  set counts {}
  foreach pin $pins {
    if {![dict exists $measured [$inst getName] $pin]} {
      fail "[$inst getName] $pin was in no round"
    }
    lappend counts $pin {*}[dict get $measured [$inst getName] $pin]
  }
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

# The first placement is measured again alone with all its pins on nets, as
# a cell in a block is. State left behind by clearing, or a count that
# depends on sharing a call, would show up as a difference.
lassign $first inst pins counts
set alone [measure $inst $pins]
if {$alone ne $counts} {
  fail "[$inst getName] gave {$counts} in rounds and {$alone} alone"
}
record done [expr {[llength $placements] / 4}]
close $result
exit 0
