# bias layout

drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load bias
select top cell

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 {port 1}} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} {port make}
}

# Place a kit device by its origin
proc device {name type x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def {*}[dict get {0 {} 90 90} [expr {[dict exists $args turn] ? 90 : 0}]] child 0 0 parent $x $y
    identify $name
}

# Metal3 tracks by centre
#
# Each net runs on a metal3 track below, between or above the two rows, and each
# track is drawn at the end just long enough to cover every drop that reaches it.
array set track {
    A_PB -2.0 A_RS -2.8 A_VSS -3.6 A_NB -4.4 A_ST -5.2 A_VB -6.0 A_G -6.8
    B_NB 2.0 B_ST 2.8 B_SHORT 3.6 B_VDD 4.4 B_PB 5.2 B_VB 6.0 B_G 6.8 B_NB2 7.6 B_ST2 8.4
    C_PB 15.0 C_VSS 15.8 C_SHORTB 16.6
}
array set reach {}

proc touch {name x} {
    global reach
    lappend reach($name) $x
}

# Drop a terminal to a track
proc drop {name x y} {
    global track
    set level $track($name)
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $level - 0.2)}] [expr {$x + 0.1}] [expr {max($y, $level + 0.2)}]
    rect via2 [expr {$x - 0.1}] [expr {$level - 0.15}] [expr {$x + 0.1}] [expr {$level + 0.15}]
    touch $name $x
}

# Join a net in the channel
proc channel {x low high names} {
    rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
    foreach name $names {drop $name $x $low}
}

# Place and drop one finger
proc mos {name type x y w l drain gate source {rows {A B}}} {
    device $name $type $x $y w $w l $l nf 1 guard 0 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100
    set column [expr {$l / 2.0 + 0.19}]
    set bottom [expr {$y - $w / 2.0 + 0.2}]
    drop [lindex $rows 0]_$drain [expr {$x - $column}] $bottom
    drop [lindex $rows 0]_$source [expr {$x + $column}] $bottom
    drop [lindex $rows 1]_$gate $x [expr {$y + $w / 2.0 + 0.125}]
}

# Place the nMOS row
mos MN2a sg13_lv_nmos 0.0 0 2 0.13 PB NB RS
mos MN2b sg13_lv_nmos 1.2 0 2 0.13 PB NB RS
mos MN1 sg13_lv_nmos 2.4 0 2 0.13 NB NB VSS
mos MN2c sg13_lv_nmos 3.6 0 2 0.13 PB NB RS
mos MN2d sg13_lv_nmos 4.8 0 2 0.13 PB NB RS
mos MSN sg13_lv_nmos 6.6 0 2 0.13 ST NB VSS
mos MST sg13_lv_nmos 7.8 0 1 0.13 PB ST VSS
mos MNS sg13_lv_nmos 9.6 0 2 0.13 VB SHORT G

# Place the pMOS row
mos MP2a sg13_lv_pmos 0.0 12 4 0.5 NB2 PB VDD {B C}
mos MP1a sg13_lv_pmos 1.6 12 4 0.5 PB PB VDD {B C}
mos MP3a sg13_lv_pmos 3.2 12 4 0.5 VB PB VDD {B C}
mos MP3b sg13_lv_pmos 4.8 12 4 0.5 VB PB VDD {B C}
mos MP1b sg13_lv_pmos 6.4 12 4 0.5 PB PB VDD {B C}
mos MP2b sg13_lv_pmos 8.0 12 4 0.5 NB2 PB VDD {B C}
mos MPS sg13_lv_pmos 10.0 12 4 0.13 VB SHORTB G {B C}
mos MPW sg13_lv_pmos 17.0 12 0.5 10 ST2 VSS VDD {B C}

# Draw the well and ties
rect nwell -1.4 8.9 23.2 14.9
rect nsubdiffcont -1.0 9.2 22.8 9.5
rect metal1 -5.9 9.2 -1.0 9.5
rect via1 -5.7 9.2 -5.5 9.5
rect psubdiffcont -7.5 -9.6 11.0 -9.3
rect via1 -5.1 -9.6 -4.9 -9.3

# Join the rows
channel -2.0 -2.2 15.2 {A_PB B_PB C_PB}
channel -2.6 -4.6 7.8 {A_NB B_NB B_NB2}
channel -3.2 -5.4 8.6 {A_ST B_ST B_ST2}
channel -3.8 -6.2 6.2 {A_VB B_VB}
channel -4.4 -7.0 7.0 {A_G B_G}
channel -5.0 -9.6 16.0 {A_VSS C_VSS}
channel -5.6 4.2 18.2 {B_VDD}

# Place R1
device R1 rppd -7.0 -5.63 w 1 l 5.1 bar 0 guard 0
rect metal2 -7.3 -3.0 -6.7 -2.6
drop A_RS -7.0 -2.8
rect metal1 -7.2 -9.45 -6.8 -8.4

# Place R2
device R2 rppd 4.18 18.0 w 0.5 l 19 bar 0 guard 0 turn 90
rect metal2 13.7 17.8 14.6 18.2

# Place the kit inverter
getcell sg13g2_inv_1 child 0 0 parent 24.5 2.0
rect via1 24.82 3.54 25.115 3.83
rect metal2 24.0 3.5 25.125 3.85
rect via2 24.0 3.45 24.4 3.75
touch B_SHORT 24.2
rect metal1 25.3 4.5 25.64 5.0
rect via1 25.37 4.6 25.57 4.9
drop C_SHORTB 25.47 4.6
rect metal1 25.9 5.56 27.0 6.0
rect via1 26.5 5.6 26.9 5.96
rect metal1 25.9 1.78 27.0 2.22
rect via1 26.5 1.82 26.9 2.18
drop B_VDD 26.7 5.96
drop A_VSS 26.7 2.18

# Place C1 and climb to it
#
# C1 is 37 um long, past the generator's 30 um limit, which is raised for it.
device C1 cap_cmim 50 2 w 36 l 37 wmax 60 lmax 60
touch B_VB 27.5
rect via3 27.0 5.8 27.5 6.2
rect metal4 27.0 5.8 28.2 6.2
rect via4 27.7 5.8 28.2 6.3
rect metal5 27.6 5.3 29.6 7.3
rect via5 28.6 5.8 29.5 6.8
rect metal6 28.2 5.0 35.0 7.6
touch A_VSS 29.5
rect via3 29.0 -3.8 29.5 -3.4
rect metal4 29.0 -3.8 30.2 -3.4
rect via4 29.7 -3.8 30.2 -3.4
rect metal5 29.6 -4.0 31.6 -3.2

# Place C2 and climb to it
device C2 cap_cmim 8 34 w 26 l 26
rect via2 14.2 17.8 14.6 18.2
rect metal3 14.2 17.8 15.4 18.2
rect via3 14.9 17.8 15.4 18.2
rect metal4 14.9 17.8 16.1 18.2
rect via4 15.6 17.8 16.1 18.2
rect metal5 15.5 17.3 17.5 18.9
rect via5 16.5 17.5 17.4 18.7
rect metal6 16.1 17.1 19.0 24.0
touch C_VSS -7.5
rect via3 -7.5 15.6 -7.0 16.0
rect metal4 -7.5 15.6 -6.3 16.0
rect via4 -6.8 15.6 -6.3 16.0
rect metal5 -6.9 15.5 -5.0 20.6

# Draw the tracks
foreach name [array names reach] {
    set xs [lsort -real $reach($name)]
    rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$track($name) - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$track($name) + 0.2}]
}

# Label ports and probed nets
pin SHORT metal3 20.0 3.4 21.0 3.8
pin G metal3 -4.4 6.6 -3.4 7.0
pin VB metal3 20.0 5.8 21.0 6.2
pin VCAS metal2 13.7 17.8 14.1 18.2
pin VDD metal3 20.0 4.2 21.0 4.6
pin VSS metal1 0.0 -9.6 1.0 -9.3
pin NB metal3 -1.0 -4.6 0.0 -4.2 0
pin PB metal3 -1.0 -2.2 0.0 -1.8 0

# Write the GDS
file mkdir build/layout
gds write build/layout/bias.gds
puts [exec python3 layout/extblock.py build/layout/bias.gds]
quit -noprompt
