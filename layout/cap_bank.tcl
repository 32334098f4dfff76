# cap_bank layout

set out_dir [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out_dir
cd $out_dir
foreach old [glob -nocomplain *.mag] { file delete $old }
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

set tile_x 6.0
set tile_y 9.5
set columns 6
set rows 6
set dummy_width 1.75

# Paint and label helpers
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {type x1 y1 x2 y2 {metals ""}} {
    set pairs {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5} via5 {metal5 metal6} via6 {metal6 metal7}}
    if {$metals eq ""} { set metals [dict get $pairs $type] }
    foreach metal $metals {
        rect $metal [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    rect $type $x1 $y1 $x2 $y2
}

proc place {cell name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# Devices from the kit generators
set switch [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2.0 l 0.13 nf 3 viasrc 0 viadrn 0 viagate 0 conn_gates 1 botc 0]
set dummy [magic::gencell_makecell sg13g2::sg13_lv_nmos w $dummy_width l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0 conn_gates 1 botc 0]
set mim [magic::gencell_makecell sg13g2::cap_cmim w 3.8 l 3.8]

# Unit tile: MIM over its switch and dummy, substrate tie along the bottom
proc unit_tile {name bit switch dummy mim} {
    global tile_x
    load $name -force
    rect metal1 0 0 $tile_x 0.5
    rect ptapc 0.4 0.1 [expr {$tile_x - 0.4}] 0.4
    place $switch M 0.5 0.9
    place $dummy MD 3.0 0.9
    place $mim C 0.5 4.0

    # Drain bar to X, source bar to S
    rect metal2 0.46 1.44 4.66 1.86
    foreach x {0.52 1.54 3.02 3.53} { rect via1 [expr {$x + 0.01}] 1.5 [expr {$x + 0.25}] 1.8 }
    rect metal2 0 2.14 $tile_x 2.56
    foreach x {1.03 2.05} { rect via1 [expr {$x + 0.01}] 2.2 [expr {$x + 0.25}] 2.5 }

    # X riser to the bottom plate
    via via2 4.3 1.5 4.6 1.8
    rect metal3 4.3 1.5 4.6 3.65
    via via3 4.3 3.3 4.6 3.6
    via via4 4.3 3.3 4.6 3.6
    rect metal5 4.0 3.0 5.0 4.2

    # Gate stubs up to the bit lines
    set on_y [line_y [expr {2 * $bit}]]
    set off_y [line_y [expr {2 * $bit + 1}]]
    rect metal1 0.9 3.22 1.2 3.8
    via via1 0.9 3.4 1.2 3.7
    rect metal2 0.9 3.4 1.2 [expr {$on_y + 0.31}]
    rect via2 0.9 $on_y 1.2 [expr {$on_y + 0.25}]
    rect metal1 3.2 2.97 3.5 3.8
    via via1 3.2 3.4 3.5 3.7
    rect metal2 3.2 3.4 3.5 [expr {$off_y + 0.31}]
    rect via2 3.2 $off_y 3.5 [expr {$off_y + 0.25}]
    bit_lines
}

# Bit lines on Metal3 under the plates, ON and OFF of each bit
proc line_y {index} {
    return [expr {4.7 + 0.5 * $index}]
}

proc bit_lines {} {
    global tile_x
    for {set index 0} {$index < 8} {incr index} {
        set y [line_y $index]
        rect metal3 0 $y $tile_x [expr {$y + 0.25}]
    }
}

proc check {name} {
    load $name
    select top cell
    drc check
    drc catchup
    puts "$name drc: [drc listall count]"
    foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] at [lindex $boxes 0]" }
}

# Ring and spare tiles: MIM shorted through TopVia1 and tied to VSS
proc ring_tile {name lines mim} {
    global tile_x
    load $name -force
    rect metal1 0 0 $tile_x 0.5
    rect ptapc 0.4 0.1 [expr {$tile_x - 0.4}] 0.4
    place $mim C 0.5 4.0
    rect metal5 0.5 0 2.5 4.2
    rect metal6 0.5 0.6 4.7 5.2
    rect via5 1.0 1.2 2.0 2.2
    foreach type {via1 via2 via3 via4} { via $type 0.6 0.1 0.9 0.4 }
    if {$lines} {
        rect metal2 0 2.14 $tile_x 2.56
        bit_lines
    }
    save $name
}

for {set bit 0} {$bit < 4} {incr bit} {
    unit_tile bank_unit$bit $bit $switch $dummy $mim
}
ring_tile bank_ring 0 $mim
ring_tile bank_edge 1 $mim

# Array: 4 x 4 core in common centroid (-1 is the spare), ring of dummy units
set core {{2 3 3 2} {3 1 0 3} {3 -1 1 3} {2 3 3 2}}
load cap_bank -force
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $tile_x}]
        set y [expr {$row * $tile_y}]
        set name T${row}_$column
        if {$row == 0 || $row == $rows - 1} {
            place bank_ring $name $x $y
        } elseif {$column == 0 || $column == $columns - 1} {
            place bank_edge $name $x $y
        } else {
            set bit [lindex $core [expr {$row - 1}] [expr {$column - 1}]]
            if {$bit < 0} {
                place bank_edge $name $x $y
            } else {
                place bank_unit$bit $name $x $y
                via via6 [expr {$x + 2.0}] [expr {$y + 5.5}] [expr {$x + 4.0}] [expr {$y + 7.5}]
            }
        }
    }
}
set width [expr {$columns * $tile_x}]
set height [expr {$rows * $tile_y}]
set core_bottom $tile_y
set core_top [expr {($rows - 1) * $tile_y}]

# Gate straps on TopMetal2 and the G bus on the right
for {set row 1} {$row < $rows - 1} {incr row} {
    set y [expr {$row * $tile_y}]
    rect metal7 $tile_x [expr {$y + 5.3}] [expr {$width + 3.0}] [expr {$y + 7.7}]
}
rect metal7 [expr {$width + 0.6}] [expr {$core_bottom + 5.3}] [expr {$width + 3.0}] [expr {$core_top - $tile_y + 7.7}]

# Source bars joined on the right
rect metal2 $width [expr {$core_bottom + 2.14}] [expr {$width + 0.42}] [expr {$core_top - $tile_y + 2.56}]

# VSS rails joined on the left
rect metal1 -0.5 0 0 $height

# Bit line columns on Metal4, one per line
proc column_x {index} {
    return [expr {-1.0 - 0.6 * $index}]
}
proc track_y {index} {
    return [expr {-5.2 + 0.5 * $index}]
}
for {set index 0} {$index < 8} {incr index} {
    set x [column_x $index]
    rect metal4 $x [expr {[track_y $index] - 0.06}] [expr {$x + 0.3}] [expr {$core_top - $tile_y + [line_y $index] + 0.3}]
    for {set row 1} {$row < $rows - 1} {incr row} {
        set y [expr {$row * $tile_y + [line_y $index]}]
        rect metal3 [expr {$x - 0.06}] $y 0 [expr {$y + 0.25}]
        rect via3 $x $y [expr {$x + 0.3}] [expr {$y + 0.25}]
    }
}

# Drivers: buffer and inverter of each bit, output via, bridge and input pins
# cell width {output via} {inverter input via} for each size
set drivers {
    1 {buf_1 1.92 {1.34 2.3 1.56 2.6} inv_1 1.44 {0.865 2.5 1.075 2.8} {0.37 1.54 0.57 1.83} {0.285 1.93 0.68 2.26}}
    2 {buf_2 2.4 {0.995 1.9 1.215 2.2} inv_2 1.92 {0.815 2.5 1.035 2.8} {0.345 1.54 0.545 1.83} {1.755 1.49 2.14 1.87}}
    4 {buf_4 3.84 {1.785 2.5 2.005 2.8} inv_4 2.88 {1.815 2.5 2.035 2.8} {0.6 1.56 0.9 1.86} {2.7 1.475 3.15 1.885}}
    8 {buf_8 6.24 {5.28 2.5 5.5 2.8} inv_8 4.8 {3.795 2.5 4.015 2.8} {0.9 1.56 1.2 1.84} {0.57 1.5 1.51 1.865}}
}
set row_y -9.5
set x -32.0
set port_index 3
for {set bit 0} {$bit < 4} {incr bit} {
    lassign [dict get $drivers [expr {1 << $bit}]] buffer buffer_width out_via inverter inverter_width inverter_out inverter_in buffer_in
    place sg13g2_$buffer xb$bit $x $row_y
    set inverter_x [expr {$x + $buffer_width}]
    place sg13g2_$inverter xi$bit $inverter_x $row_y

    # ON: buffer output up to its track, across to the inverter input
    lassign $out_via x1 y1 x2 y2
    set on_track [track_y [expr {2 * $bit}]]
    via via1 [expr {$x + $x1}] [expr {$row_y + $y1}] [expr {$x + $x2}] [expr {$row_y + $y2}] metal2
    rect metal2 [expr {$x + $x1 - 0.06}] [expr {$row_y + 1.48}] [expr {$x + $x2 + 0.06}] [expr {$on_track + 0.31}]
    lassign $inverter_in i1 j1 i2 j2
    via via1 [expr {$inverter_x + $i1}] [expr {$row_y + $j1}] [expr {$inverter_x + $i2}] [expr {$row_y + $j2}] metal2
    rect metal2 [expr {$x + $x1 - 0.06}] [expr {$row_y + 1.48}] [expr {$inverter_x + $i2 + 0.06}] [expr {$row_y + 1.9}]
    via via2 [expr {$x + $x1}] $on_track [expr {$x + $x2}] [expr {$on_track + 0.25}] metal2
    rect metal3 [expr {$x + $x1 - 0.06}] $on_track [expr {[column_x [expr {2 * $bit}]] + 0.36}] [expr {$on_track + 0.25}]
    rect via3 [column_x [expr {2 * $bit}]] $on_track [expr {[column_x [expr {2 * $bit}]] + 0.3}] [expr {$on_track + 0.25}]

    # OFF: inverter output up to its track
    lassign $inverter_out x1 y1 x2 y2
    set off_track [track_y [expr {2 * $bit + 1}]]
    via via1 [expr {$inverter_x + $x1}] [expr {$row_y + $y1}] [expr {$inverter_x + $x2}] [expr {$row_y + $y2}] metal2
    rect metal2 [expr {$inverter_x + $x1 - 0.06}] [expr {$row_y + $y1}] [expr {$inverter_x + $x2 + 0.06}] [expr {$off_track + 0.31}]
    via via2 [expr {$inverter_x + $x1}] $off_track [expr {$inverter_x + $x2}] [expr {$off_track + 0.25}] metal2
    rect metal3 [expr {$inverter_x + $x1 - 0.06}] $off_track [expr {[column_x [expr {2 * $bit + 1}]] + 0.36}] [expr {$off_track + 0.25}]
    rect via3 [column_x [expr {2 * $bit + 1}]] $off_track [expr {[column_x [expr {2 * $bit + 1}]] + 0.3}] [expr {$off_track + 0.25}]

    # CODE input pin
    lassign $buffer_in x1 y1 x2 y2
    rect metal1 [expr {$x + $x1}] [expr {$row_y + $y1}] [expr {$x + $x2}] [expr {$row_y + $y2}]
    port_label CODE$bit metal1 [expr {$x + $x1}] [expr {$row_y + $y1}] [expr {$x + $x2}] [expr {$row_y + $y2}] $port_index
    incr port_index
    set x [expr {$inverter_x + $inverter_width}]
}

# Driver rails: substrate tie below, VSS joined to the array
set row_end $x
rect metal1 -32.0 [expr {$row_y - 0.22}] 0 [expr {$row_y + 0.22}]
rect metal1 -32.0 [expr {$row_y - 1.0}] $row_end [expr {$row_y - 0.22}]
rect ptap -31.8 [expr {$row_y - 0.85}] [expr {$row_end - 0.2}] [expr {$row_y - 0.55}]
rect ptapc -31.6 [expr {$row_y - 0.85}] [expr {$row_end - 0.4}] [expr {$row_y - 0.55}]
rect metal1 -0.5 [expr {$row_y - 0.22}] 0 0
set vdd_y [expr {$row_y + 3.78}]
rect metal1 -32.0 [expr {$vdd_y - 0.22}] $row_end [expr {$vdd_y + 0.22}]

# Ports
port_label G metal7 [expr {$width + 0.6}] [expr {$core_bottom + 5.3}] [expr {$width + 3.0}] [expr {$core_bottom + 7.7}] 1
port_label S metal2 $width [expr {$core_bottom + 2.14}] [expr {$width + 0.42}] [expr {$core_bottom + 2.56}] 2
port_label VDD metal1 -32.0 [expr {$vdd_y - 0.22}] -30.0 [expr {$vdd_y + 0.22}] 7
port_label VSS metal1 -0.5 0 0 2.0 8
save cap_bank

check cap_bank
gds write cap_bank.gds
puts "wrote [file join [pwd] cap_bank.gds]"
quit -noprompt
