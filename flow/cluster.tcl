# The coarse lines' flip-flops and port buffers are placed as one cluster
# beside the coarse pins, before detailed placement legalizes them, so that the
# clock tree gives them one leaf and their wires to the pins are alike. Every
# flip-flop starts at one size. They are not marked dont_touch, because the
# clock tree builder then stops when it connects their clock pins.
set block [ord::get_db_block]
set db [ord::get_db]
set flop_master [$db findMaster sky130_fd_sc_hd__dfxtp_2]
set um [$block getDbUnitsPerMicron]

proc driver {net} {
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} {
            return [$iterm getInst]
        }
    }
    error "cluster.tcl: net [$net getName] has no driver"
}

set pairs {}
set pin_x 0
set pin_y 0
foreach bterm [$block getBTerms] {
    if {![string match "dac_coarse*" [$bterm getName]]} {
        continue
    }
    set box [$bterm getBBox]
    set pin_x [expr {$pin_x + ([$box xMin] + [$box xMax]) / 2}]
    set pin_y [expr {$pin_y + ([$box yMin] + [$box yMax]) / 2}]
    set buffer [driver [$bterm getNet]]
    set flop [driver [[$buffer findITerm A] getNet]]
    if {![string match "sky130_fd_sc_hd__buf_*" [[$buffer getMaster] getName]] ||
        ![string match "sky130_fd_sc_hd__dfxtp_*" [[$flop getMaster] getName]]} {
        error "cluster.tcl: [$bterm getName] is not driven by a flip-flop through a port buffer"
    }
    lappend pairs [list [$bterm getName] $flop $buffer]
}
if {[llength $pairs] != 12} {
    error "cluster.tcl: [llength $pairs] coarse lines found, 12 expected"
}
set pairs [lsort -index 0 $pairs]
set pin_x [expr {$pin_x / 12}]
set pin_y [expr {$pin_y / 12}]

# four pairs a row on three adjacent rows, 18 um apart, inside the core nearest the pins
set core [$block getCoreArea]
set pitch_x [expr {18 * $um}]
set row [expr {round(2.72 * $um)}]
set width [expr {4 * $pitch_x}]
set height [expr {3 * $row}]
set x0 [expr {max([$core xMin] + 2 * $um, min([$core xMax] - $width - 2 * $um, $pin_x - $width / 2))}]
set y0 [expr {max([$core yMin] + 2 * $row, min([$core yMax] - $height - 2 * $row, $pin_y - $height / 2))}]

set index 0
foreach pair $pairs {
    lassign $pair name flop buffer
    $flop swapMaster $flop_master
    set x [expr {$x0 + ($index % 4) * $pitch_x}]
    set y [expr {$y0 + ($index / 4) * $row}]
    $flop setLocation $x $y
    $flop setPlacementStatus PLACED
    $buffer setLocation [expr {$x + 10 * $um}] $y
    $buffer setPlacementStatus PLACED
    incr index
}
puts "cluster.tcl: 12 coarse lines placed from ([expr {$x0 / $um}], [expr {$y0 / $um}]) um"
