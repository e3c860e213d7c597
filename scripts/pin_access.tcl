set platform $::env(PIN_ACCESS_PLATFORM)
set lefs [lsearch -all -inline -not -exact [split $::env(PIN_ACCESS_LEFS) \n] {}]
set cells [lsearch -all -inline -not -exact [split $::env(PIN_ACCESS_CELLS) \n] {}]
set report [open $::env(PIN_ACCESS_REPORT) w]
set control sg13g2_dfrbp_1
set site_name CoreSite
set row_count 8
set control_rows 2
set offset_count 7
set gap_sites 4

proc fail {message} {
    puts $::report "pin access: FAILED, $message"
    close $::report
    exit 1
}

proc signal_pins {master} {
    set pins {}
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] ni {POWER GROUND}} {
            lappend pins [$mterm getName]
        }
    }
    return $pins
}

# libraries
set kit_lefs [list $platform/lef/sg13g2_tech.lef $platform/lef/sg13g2_stdcell.lef]
foreach lef [concat $kit_lefs $lefs] {
    if {![file isfile $lef] || ![file readable $lef]} {
        fail "cannot read $lef"
    }
    if {[catch {read_lef $lef} message]} {
        fail "cannot read $lef ($message)"
    }
}
set db [ord::get_db]
set tech [$db getTech]

set site NULL
foreach lib [$db getLibs] {
    set site [$lib findSite $site_name]
    if {$site ne "NULL"} {
        break
    }
}
if {$site eq "NULL"} {
    fail "no site $site_name in the kit LEF"
}
set site_width [$site getWidth]
set row_height [$site getHeight]

# cells under test, control first
set masters {}
foreach name [concat $control $cells] {
    set master [$db findMaster $name]
    if {$master eq "NULL"} {
        fail "unknown cell $name"
    }
    set cell_site [$master getSite]
    if {[$master getType] ne "CORE" || $cell_site eq "NULL" || [$cell_site getName] ne $site_name} {
        fail "$name is not a $site_name row cell"
    }
    if {[$master getHeight] != $row_height || [$master getWidth] % $site_width != 0} {
        fail "$name does not fit the $site_name rows"
    }
    if {[llength [signal_pins $master]] == 0} {
        fail "$name has no signal pin"
    }
    if {$master ni $masters} {
        lappend masters $master
    }
}

# placements
# Each instance starts on a site whose index modulo 7 is its offset, which
# puts it at one of the seven phases of the 0.42 um Metal2 tracks. The gap
# keeps neighbours out of each other's pin access.
set placements {}
set row_sites 0
for {set row 0} {$row < $row_count} {incr row} {
    set orients [expr {$row % 2 ? {MX R180} : {R0 MY}}]
    set next 0
    foreach master $masters {
        # the control only proves the set-up, and two rows hold its four orientations
        if {[$master getName] eq $control && $row >= $control_rows} {
            continue
        }
        set width [expr {[$master getWidth] / $site_width}]
        foreach orient $orients {
            for {set offset 0} {$offset < $offset_count} {incr offset} {
                set first [expr {$next + ($offset - $next % $offset_count + $offset_count) % $offset_count}]
                lappend placements [list $master $row $orient $first]
                set next [expr {$first + $width + $gap_sites}]
            }
        }
    }
    set row_sites [expr {max($row_sites, $next)}]
}

# database
set chip [odb::dbChip_create $db $tech]
set block [odb::dbBlock_create $chip pin_access]
set area [odb::new_Rect 0 0 [expr {$row_sites * $site_width}] [expr {$row_count * $row_height}]]
$block setDieArea $area
$block setCoreArea $area
for {set row 0} {$row < $row_count} {incr row} {
    odb::dbRow_create $block row_$row $site 0 [expr {$row * $row_height}] \
        [expr {$row % 2 ? "MX" : "R0"}] HORIZONTAL $row_sites $site_width
}

set instances {}
foreach placement $placements {
    lassign $placement master row orient first
    set inst [odb::dbInst_create $block $master [$master getName]_${row}_${orient}_$first]
    $inst setOrient $orient
    $inst setLocation [expr {$first * $site_width}] [expr {$row * $row_height}]
    $inst setPlacementStatus PLACED
    dict lappend instances [$master getName] $inst
}
if {[llength [$block getInsts]] == 0} {
    fail "no instances placed"
}

# tracks and routing layers of the platform
source $platform/make_tracks.tcl
set_routing_layers -signal Metal2-Metal5

# pin_access only looks at pins that are on a net
proc connect {insts pins} {
    foreach net [$::block getNets] {
        odb::dbNet_destroy $net
    }
    foreach inst $insts {
        foreach pin $pins {
            [$inst findITerm $pin] connect [odb::dbNet_create $::block [$inst getName]/$pin]
        }
    }
}

proc run_pin_access {} {
    if {![catch {pin_access} message]} {
        return 1
    }
    if {[string match *DRT-0073* $message]} {
        return 0
    }
    fail "pin_access stopped ($message)"
}

# access points of each instance and pin
# dbMPin getPinAccess returns a vector that Tcl cannot read, so each
# pattern is counted as the drop in the block's access points when
# clearPinAccess removes it. Read the preferred points first.
proc points_by_mpin {} {
    set counts {}
    foreach point [$::block getAccessPoints] {
        dict incr counts [$point getMPin]
    }
    return $counts
}

proc count_points {master insts pins} {
    set last_index -1
    foreach inst $insts {
        set index [$inst getPinAccessIdx]
        if {$index < 0} {
            fail "[$inst getName] never examined by pin_access"
        }
        set last_index [expr {max($last_index, $index)}]
    }

    set found {}
    set before [points_by_mpin]
    for {set index 0} {$index <= $last_index} {incr index} {
        foreach pin $pins {
            foreach mpin [[$master findMTerm $pin] getMPins] {
                $mpin clearPinAccess $index
            }
        }
        set after [points_by_mpin]
        dict for {mpin count} $before {
            set left [expr {[dict exists $after $mpin] ? [dict get $after $mpin] : 0}]
            dict set found $mpin,$index [expr {$count - $left}]
        }
        set before $after
    }

    set counts {}
    foreach inst $insts {
        set index [$inst getPinAccessIdx]
        foreach pin $pins {
            set count 0
            foreach mpin [[$master findMTerm $pin] getMPins] {
                if {[dict exists $found $mpin,$index]} {
                    incr count [dict get $found $mpin,$index]
                }
            }
            dict lappend counts $pin $count
        }
    }
    return $counts
}

proc unassigned_pins {insts pins} {
    set unassigned {}
    foreach pin $pins {
        dict set unassigned $pin 0
        foreach inst $insts {
            if {[llength [[$inst findITerm $pin] getPrefAccessPoints]] == 0} {
                dict incr unassigned $pin
            }
        }
    }
    return $unassigned
}

proc sum {values} {
    return [tcl::mathop::+ {*}$values]
}

# one run per cell
set row_format "%-24s %-10s %10s %6s %6s %10s"
puts $report [format $row_format cell pin placements fewest total unassigned]
set failed {}
set pin_count 0
foreach master $masters {
    set cell [$master getName]
    set insts [dict get $instances $cell]
    set pins [signal_pins $master]
    set figures {}
    connect $insts $pins
    set stopped [expr {![run_pin_access]}]
    if {!$stopped} {
        set unassigned [unassigned_pins $insts $pins]
        set counts [count_points $master $insts $pins]
        foreach pin $pins {
            set values [dict get $counts $pin]
            dict set figures $pin [list [tcl::mathfunc::min {*}$values] [sum $values] [dict get $unassigned $pin]]
        }
    } else {
        # pin_access gives up at the first pin without access points, so
        # each pin is run alone to name it. No joint pattern is known then.
        foreach pin $pins {
            connect $insts [list $pin]
            if {[run_pin_access]} {
                set values [dict get [count_points $master $insts [list $pin]] $pin]
                dict set figures $pin [list [tcl::mathfunc::min {*}$values] [sum $values] -]
            } else {
                dict set figures $pin [list 0 - -]
            }
        }
    }

    dict for {pin values} $figures {
        lassign $values fewest total unassigned
        puts $report [format $row_format $cell $pin [llength $insts] $fewest $total $unassigned]
        if {$fewest == 0 || ($unassigned ne "-" && $unassigned > 0)} {
            lappend failed $cell/$pin
        }
        incr pin_count
    }
    if {$stopped && [lsearch -glob $failed $cell/*] < 0} {
        lappend failed "$cell (pin_access stopped, yet each pin alone has access points)"
    }
    flush $report
}

# verdict
set control_failed [lmap entry $failed {
    if {[lindex [split $entry "/ "] 0] ne $control} continue
    set entry
}]
if {[llength $control_failed] > 0} {
    fail "control $control lacks access ([join $control_failed {, }]), so the set-up is wrong"
}
if {[llength $failed] > 0} {
    fail "no access on [join $failed {, }]"
}
puts $report "pin access: passed, $pin_count pins of [llength $masters] cells in [llength $placements] placements"
close $report
