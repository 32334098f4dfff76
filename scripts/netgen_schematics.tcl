# Schematic against schematic, every device and size

permute default
property default

set cells1 [cells list -all -circuit1]
set cells2 [cells list -all -circuit2]

# Compare each instance on its own; merge nothing in parallel or series
foreach circuit {1 2} {
    foreach cell [set cells$circuit] {
        property "-circuit$circuit $cell" parallel disable
        property "-circuit$circuit $cell" series disable
    }
}

# Compare every size exactly; source and drain may swap
foreach circuit {1 2} {
    set cells [set cells$circuit]
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        if {[lsearch $cells $device] >= 0} {
            permute "-circuit$circuit $device" 1 3
            property "-circuit$circuit $device" tolerance {w 0} {l 0} {ng 0} {m 0} {ad 0} {as 0} {pd 0} {ps 0}
        }
    }
    if {[lsearch $cells cap_cmim] >= 0} {
        property "-circuit$circuit cap_cmim" tolerance {w 0} {l 0} {m 0}
    }
    if {[lsearch $cells cparasitic] >= 0} {
        property "-circuit$circuit cparasitic" tolerance {c 0}
    }
    if {[lsearch $cells rppd] >= 0} {
        property "-circuit$circuit rppd" tolerance {w 0} {l 0} {m 0} {b 0}
    }
}
