# cap_bank layout

set out_dir [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out_dir
cd $out_dir

# Remove cells of an earlier run, since load would read them back
foreach old [glob -nocomplain *.mag] { file delete $old }

# Read the kit's standard cells as they are
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

set mim_side 3.9
set plate_side [expr {$mim_side + 1.2}]
set tile_x [expr {$plate_side + 2.0}]
set tile_y [expr {8.4 + $plate_side + 0.6}]
set columns 6
set rows 6
set tail_width 0.3

# Define paint, via and label helpers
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

# Generate the devices
set switch [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2.0 l 0.13 nf 3 viasrc 0 viadrn 0 viagate 0 conn_gates 1 botc 0]
set tail [magic::gencell_makecell sg13g2::sg13_lv_nmos w $tail_width l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0 conn_gates 1 botc 1 topc 0]
set mim [magic::gencell_makecell sg13g2::cap_cmim w $mim_side l $mim_side]

# Build a unit tile: switch and tail switch, bit lines, MIM, substrate tie
proc unit_tile {name bit switch tail mim} {
    global tile_x
    load $name -force
    rect metal1 0 0 $tile_x 0.5
    # Extend the tie diffusion past its contacts, since Magic puts the end cuts too close for Cnt.c.
    rect ptap 0.2 0.1 [expr {$tile_x - 0.2}] 0.4
    rect ptapc 0.4 0.1 [expr {$tile_x - 0.4}] 0.4
    place $switch M 0.5 0.9
    place $tail MT 3.0 0.76
    place $mim C 0.5 8.4

    # Join drains to X and sources to S
    rect metal2 0.46 1.44 4.66 1.86
    foreach x {0.52 1.54} { rect via1 [expr {$x + 0.01}] 1.5 [expr {$x + 0.25}] 1.8 }
    rect metal1 3.02 1.2 3.28 1.86
    rect via1 3.03 1.5 3.27 1.8
    rect metal2 0 2.34 $tile_x 2.76
    foreach x {1.03 2.05} { rect via1 [expr {$x + 0.01}] 2.4 [expr {$x + 0.25}] 2.7 }
    rect metal1 3.59 1.2 3.85 2.76
    rect via1 3.6 2.4 3.84 2.7

    # Raise X to the bottom plate
    # Keep Via4 1.5 um below the MIM, since closer ones break MIM.i.
    via via2 4.3 1.5 4.6 1.8
    rect metal3 4.3 1.5 4.6 3.66
    via via3 4.3 3.3 4.6 3.6
    rect metal4 4.3 3.3 4.6 7.56
    via via4 4.3 7.2 4.6 7.5
    rect metal5 4.0 7.0 5.0 8.6

    # Tap the gates to their bit lines
    set on_y [line_y [expr {2 * $bit}]]
    set tail_y [line_y [expr {2 * $bit + 1}]]
    rect metal1 0.9 3.22 1.2 3.8
    via via1 0.9 3.4 1.2 3.7
    rect metal2 0.9 3.4 1.2 [expr {$on_y + 0.31}]
    rect via2 0.9 $on_y 1.2 [expr {$on_y + 0.25}]
    rect metal1 3.15 0.83 4.4 0.99
    rect metal1 4.1 0.83 4.4 3.8
    via via1 4.1 3.4 4.4 3.7
    rect metal2 4.1 3.4 4.4 [expr {$tail_y + 0.31}]
    rect via2 4.1 $tail_y 4.4 [expr {$tail_y + 0.25}]
    bit_lines
}

# Run the bit lines (ON and TAIL of each bit) on Metal3 below the plates
proc line_y {index} {
    return [expr {4.2 + 0.5 * $index}]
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

# Build the ring and spare tiles, each MIM shorted through TopVia1 to VSS
proc ring_tile {name lines mim} {
    global tile_x
    load $name -force
    rect metal1 0 0 $tile_x 0.5
    rect ptap 0.2 0.1 [expr {$tile_x - 0.2}] 0.4
    rect ptapc 0.4 0.1 [expr {$tile_x - 0.4}] 0.4
    place $mim C 0.5 8.4
    rect metal5 0.5 0 2.5 8.6
    rect metal6 0.5 0.6 4.7 9.6
    rect via5 1.0 1.2 2.0 2.2
    foreach type {via1 via2 via3 via4} { via $type 0.6 0.1 0.9 0.4 }
    if {$lines} {
        rect metal2 0 2.34 $tile_x 2.76
        bit_lines
    }
    save $name
}

for {set bit 0} {$bit < 4} {incr bit} {
    unit_tile bank_unit$bit $bit $switch $tail $mim
}
ring_tile bank_ring 0 $mim
ring_tile bank_edge 1 $mim

# Place the array: 4 x 4 common-centroid core (-1 is the spare) in a ring of dummies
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
                set pad_x [expr {$x + 0.5 + $plate_side / 2}]
                set pad_y [expr {$y + 8.4 + $plate_side / 2}]
                via via6 [expr {$pad_x - 1.0}] [expr {$pad_y - 1.0}] [expr {$pad_x + 1.0}] [expr {$pad_y + 1.0}]
            }
        }
    }
}
set width [expr {$columns * $tile_x}]
set height [expr {$rows * $tile_y}]
set core_bottom $tile_y
set core_top [expr {($rows - 1) * $tile_y}]

# Strap G on TopMetal2
for {set row 1} {$row < $rows - 1} {incr row} {
    set y [expr {$row * $tile_y}]
    set pad_y [expr {$y + 8.4 + $plate_side / 2}]
    rect metal7 $tile_x [expr {$pad_y - 1.2}] [expr {$width + 3.0}] [expr {$pad_y + 1.2}]
}
set strap_low [expr {$core_bottom + 8.4 + $plate_side / 2 - 1.2}]
set strap_high [expr {$core_top - $tile_y + 8.4 + $plate_side / 2 + 1.2}]
rect metal7 [expr {$width + 0.6}] $strap_low [expr {$width + 3.0}] $strap_high

# Join the source bars
rect metal2 $width [expr {$core_bottom + 2.34}] [expr {$width + 0.42}] [expr {$core_top - $tile_y + 2.76}]

# Join the VSS rails
rect metal1 -0.5 0 0 $height

# Bring the bit lines down to the drivers on Metal4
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

# Place a buffer and a delay cell for each bit
# buffer, width, output via, input pin for each size
set buffers {
    1 {buf_1 1.92 {1.34 2.3 1.56 2.6} {0.285 1.93 0.68 2.26}}
    2 {buf_2 2.4 {0.995 1.9 1.215 2.2} {1.755 1.49 2.14 1.87}}
    4 {buf_4 3.84 {1.785 2.5 2.005 2.8} {2.7 1.475 3.15 1.885}}
    8 {buf_8 6.24 {5.28 2.5 5.5 2.8} {0.57 1.5 1.51 1.865}}
}
set delay_cell dlygate4sd3_1
set delay_width 4.32
set delay_out {3.7 2.4 3.98 2.7}
set delay_in {0.4 1.5 0.8 1.8}
set row_y -9.5
set x -38.0
set port_index 3
for {set bit 0} {$bit < 4} {incr bit} {
    lassign [dict get $buffers [expr {1 << $bit}]] buffer buffer_width out_via buffer_in
    place sg13g2_$buffer xb$bit $x $row_y
    set delay_x [expr {$x + $buffer_width}]
    place sg13g2_$delay_cell xd$bit $delay_x $row_y

    # Route ON to its track and to the delay cell
    lassign $out_via x1 y1 x2 y2
    set on_track [track_y [expr {2 * $bit}]]
    via via1 [expr {$x + $x1}] [expr {$row_y + $y1}] [expr {$x + $x2}] [expr {$row_y + $y2}] metal2
    rect metal2 [expr {$x + $x1 - 0.06}] [expr {$row_y + 1.48}] [expr {$x + $x2 + 0.06}] [expr {$on_track + 0.31}]
    lassign $delay_in i1 j1 i2 j2
    via via1 [expr {$delay_x + $i1}] [expr {$row_y + $j1}] [expr {$delay_x + $i2}] [expr {$row_y + $j2}] metal2
    rect metal2 [expr {$x + $x1 - 0.06}] [expr {$row_y + 1.48}] [expr {$delay_x + $i2 + 0.06}] [expr {$row_y + 1.9}]
    via via2 [expr {$x + $x1}] $on_track [expr {$x + $x2}] [expr {$on_track + 0.25}] metal2
    rect metal3 [expr {$x + $x1 - 0.06}] $on_track [expr {[column_x [expr {2 * $bit}]] + 0.36}] [expr {$on_track + 0.25}]
    rect via3 [column_x [expr {2 * $bit}]] $on_track [expr {[column_x [expr {2 * $bit}]] + 0.3}] [expr {$on_track + 0.25}]

    # Route TAIL to its track
    lassign $delay_out x1 y1 x2 y2
    set tail_track [track_y [expr {2 * $bit + 1}]]
    via via1 [expr {$delay_x + $x1}] [expr {$row_y + $y1}] [expr {$delay_x + $x2}] [expr {$row_y + $y2}] metal2
    rect metal2 [expr {$delay_x + $x1 - 0.06}] [expr {$row_y + $y1}] [expr {$delay_x + $x2 + 0.06}] [expr {$tail_track + 0.31}]
    via via2 [expr {$delay_x + $x1}] $tail_track [expr {$delay_x + $x2}] [expr {$tail_track + 0.25}] metal2
    rect metal3 [expr {$delay_x + $x1 - 0.06}] $tail_track [expr {[column_x [expr {2 * $bit + 1}]] + 0.36}] [expr {$tail_track + 0.25}]
    rect via3 [column_x [expr {2 * $bit + 1}]] $tail_track [expr {[column_x [expr {2 * $bit + 1}]] + 0.3}] [expr {$tail_track + 0.25}]

    # Label the CODE input
    lassign $buffer_in x1 y1 x2 y2
    rect metal1 [expr {$x + $x1}] [expr {$row_y + $y1}] [expr {$x + $x2}] [expr {$row_y + $y2}]
    port_label CODE$bit metal1 [expr {$x + $x1}] [expr {$row_y + $y1}] [expr {$x + $x2}] [expr {$row_y + $y2}] $port_index
    incr port_index
    set x [expr {$delay_x + $delay_width}]
}

# Tie the driver row to the substrate and to the array VSS
set row_end $x
rect metal1 -38.0 [expr {$row_y - 0.22}] 0 [expr {$row_y + 0.22}]
rect metal1 -38.0 [expr {$row_y - 1.0}] $row_end [expr {$row_y - 0.22}]
rect ptap -37.8 [expr {$row_y - 0.85}] [expr {$row_end - 0.2}] [expr {$row_y - 0.55}]
rect ptapc -37.6 [expr {$row_y - 0.85}] [expr {$row_end - 0.4}] [expr {$row_y - 0.55}]
rect metal1 -0.5 [expr {$row_y - 0.22}] 0 0
set vdd_y [expr {$row_y + 3.78}]
rect metal1 -38.0 [expr {$vdd_y - 0.22}] $row_end [expr {$vdd_y + 0.22}]

# Label the ports
port_label G metal7 [expr {$width + 0.6}] $strap_low [expr {$width + 3.0}] [expr {$strap_low + 2.4}] 1
port_label S metal2 $width [expr {$core_bottom + 2.34}] [expr {$width + 0.42}] [expr {$core_bottom + 2.76}] 2
port_label VDD metal1 -38.0 [expr {$vdd_y - 0.22}] -36.0 [expr {$vdd_y + 0.22}] 7
port_label VSS metal1 -0.5 0 0 2.0 8
save cap_bank

# Check, then write the GDS
check bank_unit3
check cap_bank
gds write cap_bank.gds
puts "wrote [file join [pwd] cap_bank.gds]"
quit -noprompt
