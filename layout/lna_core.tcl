# lna_core layout

drc off
load lna_core
select top cell

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Place a kit device by its origin
proc device {name type x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent $x $y
    identify $name
}

# Strap drains, sources and gates
proc strap_fingers {fingers x y both drain_right source_left source_right gate_left} {
    set pitch 0.51
    set half [expr {$fingers / 2.0}]
    set y [expr {$both ? $y + 0.095 : $y}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set column [expr {$x + ($i - $half) * $pitch}]
        if {$i % 2 == 0} {
            rect via2 [expr {$column - 0.1}] [expr {$y + 0.05}] [expr {$column + 0.1}] [expr {$y + 0.65}]
        } else {
            rect via2 [expr {$column - 0.1}] [expr {$y - 0.87}] [expr {$column + 0.1}] [expr {$y - 0.29}]
        }
    }
    set edge [expr {$half * $pitch + 0.28}]
    rect metal3 [expr {$x - $edge}] $y $drain_right [expr {$y + 0.7}]
    # Keep 0.24 um to the drain strap, since both straps are wide (M3.e)
    rect metal3 $source_left [expr {$y - 0.92}] $source_right [expr {$y - 0.24}]
    set gates [expr {($half - 0.5) * $pitch}]
    rect metal1 [expr {$x - $gates - 0.215}] [expr {$y + 1.02}] [expr {$x + $gates + 0.215}] [expr {$y + 1.23}]
    rect metal2 $gate_left [expr {$y + 0.98}] [expr {$x + $gates + 0.1}] [expr {$y + 1.27}]
    if {$both} {
        set bottom [expr {$y - 0.19}]
        rect metal1 [expr {$x - $gates - 0.215}] [expr {$bottom - 1.23}] [expr {$x + $gates + 0.215}] [expr {$bottom - 1.02}]
        rect metal2 [expr {$x - $gates - 0.1}] [expr {$bottom - 1.27}] [expr {$x + $gates + 0.1}] [expr {$bottom - 0.98}]
    }
}

set mos {w 2 l 0.13 topc 1 viasrc 100 viadrn 100 viagate 100}

# Place M1, M2 and the replica
#
# M1 keeps gate contacts at both ends, because the generator's guard ring around
# a device with contacts on one end only sits closer than pSD.j allows to the gate.
device M1 sg13_lv_nmos 0 0 nf 35 guard 1 botc 1 {*}$mos
device M2 sg13_lv_nmos 0 5 nf 35 guard 0 botc 0 {*}$mos
device MN3 sg13_lv_nmos 11.5 0 nf 1 guard 0 botc 0 {*}$mos

# Place the feed and capacitors
#
# The generator stops a MIM at 30 um a side, so C1 (52 um, within the kit's rules)
# is placed with its limits raised.
device R1 rppd -12 -28.06 w 0.5 l 58 bar 0 guard 0
device C1 cap_cmim -41.5 0 w 52 l 52 wmax 60 lmax 60
device C2 cap_cmim 28 3 w 23 l 23

# Wire the cascode
strap_fingers 35 0 0 1 10.6 -11.0 9.2 -14.6
strap_fingers 35 0 5 0 13.8 -9.2 10.6 -11.5
rect metal3 10.0 0.095 10.6 4.78

# Tie the replica
rect metal1 11.115 0.8 11.375 1.23
rect metal1 11.625 -2.4 11.885 -1.0
rect metal1 8.0 -2.4 13.8 -1.55

# Climb from G to C1
rect via2 -14.6 1.0 -14.1 1.45
rect metal3 -14.6 1.0 -14.1 2.4
rect via3 -14.6 1.9 -14.1 2.4
rect metal4 -14.6 1.9 -14.1 3.4
rect via4 -14.6 2.9 -14.1 3.4
rect metal5 -15.2 2.8 -14.0 3.5

# Route VB to R1
rect metal2 11.4 0.98 12.7 1.27
rect metal2 12.3 -57.8 12.7 1.27
rect metal2 -12.2 -57.8 12.7 -57.22

# Climb from OUT to C2
rect via3 13.3 5.0 13.8 5.7
rect metal4 13.3 5.0 14.6 5.7
rect via4 14.0 5.0 14.5 5.6
rect metal5 13.9 4.0 15.5 6.6
rect via5 14.7 4.1 15.4 6.5
rect metal6 14.2 3.6 20.0 7.0

# Climb from VSS to C2
rect via1 13.3 -2.4 13.8 -1.9
rect metal2 13.3 -2.4 14.8 -1.9
rect via2 14.3 -2.4 14.8 -1.9
rect metal3 14.3 -3.9 14.8 -1.9
rect via3 14.3 -3.9 14.8 -3.4
rect metal4 14.3 -5.4 14.8 -3.4
rect via4 14.3 -5.4 14.8 -4.9
rect metal5 14.2 -5.5 16.2 -4.8

# Label the ports
pin IN metal6 -43.5 -2 -39.5 2
pin G metal2 -13.6 1.075 -13.0 1.365
pin S metal3 -11.0 -0.8 -10.2 -0.2
pin OUT metal3 10.8 5.0 11.6 5.7
pin VB metal2 12.3 -20 12.7 -19
pin VCAS metal2 -11.5 5.98 -10.7 6.27
pin VSS metal1 12.0 -2.4 12.8 -1.7
rect metal1 -11.5 8.0 -10.5 9.0
pin VDD metal1 -11.5 8.0 -10.5 9.0

# Write the GDS
file mkdir build/layout
gds write build/layout/lna_core.gds
puts [exec python3 layout/extblock.py build/layout/lna_core.gds]
quit -noprompt
