# Schematics

Every analog leaf cell of AMPCAL is an xschem schematic in xschem/. lna_core, bias, comparator, detector and sample_hold are drawn by hand. cap_bank is a regular array of 15 units, so xschem/cap_bank.py writes it, and xschem/schematic_writer.py holds the junction formulas that writer uses.

`make netlist` turns each schematic into build/netlist/CELL.spice, the netlist that signoff/ampcal.toml simulates for the cells that have no layout (comparator, detector, sample_hold) and compares with the extraction for the drawn core.

## Reading a drawn schematic

The signal path is wired, and supplies and controls are net labels. Each block carries a title (for example Input swap, Preamplifier, Latch, Offset trim and Output latch in the comparator). The symbol texts of the MOS devices, and of the resistors and the capacitors that sit close to other devices, are hidden, because the bulk label would lie on top of them. The note beside each device gives its name, its size and the reason for that size instead. When you change a size, change its note as well, since nothing checks the notes.

A few nets cross without a junction dot, where the topology needs it: the cross-coupled gates of the latch and one path of the input swap in the comparator. The regular groups (the divider units of the detector, the trim units of the comparator) are drawn in full, one column per device, with one note per group.

To look at a schematic as a picture without a display, run xschem under Xvfb. Set PDK to the kit's name, because the kit's xschemrc sources the DRC menu of `$PDK` when the window opens and stops on a dialog box if that file is missing:

    Xvfb :77 &
    cd xschem && DISPLAY=:77 PDK=ihp-sg13g2 xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
        --tcl 'set dark_colorscheme 0' --command 'xschem zoom_full; xschem print png ../build/comparator.png 3000 1500; exit' comparator.sch

## Equivalence with the written schematics

Up to commit 3fec958 the comparator, detector and sample_hold schematics were written by xschem/comparator.py (with comparator_devices.py), detector.py and sample_hold.py. The drawn schematics keep the subcircuit names, the port orders, the net names that the benches probe (for example the detector's G and the comparator's OA and OB) and the instance order, so each drawn netlist is the written one line for line, apart from the `sch_path` comment at its top.

netgen shows the same. The old netlists are made from the scripts of commit 3fec958, and both sides are compared with scripts/netgen_schematics.tcl, which merges no parallel or series devices and compares every size exactly (w, l, ng, m, ad, as, pd, ps of the MOS devices, w, l and m of the MIM capacitors, w, l, m and b of the resistors, and C of the estimated wire loads). The kit's own netgen setup is not used here, since it ignores the wire loads (cparasitic), merges parallel devices and leaves ng and the junction sizes out.

    mkdir -p build/old build/compare
    git archive 3fec958 Makefile xschem | tar -x -C build/old
    (cd build/old/xschem && python3 comparator.py && python3 detector.py && python3 sample_hold.py)
    make -C build/old netlist
    make netlist
    for cell in comparator detector sample_hold; do
        sed -E 's/^\*\*\.(subckt|ends)/.\1/' build/old/build/netlist/$cell.spice > build/compare/$cell.old.spice
        sed -E 's/^\*\*\.(subckt|ends)/.\1/' build/netlist/$cell.spice > build/compare/$cell.new.spice
        netgen -batch lvs "build/compare/$cell.old.spice $cell" "build/compare/$cell.new.spice $cell" \
            scripts/netgen_schematics.tcl build/compare/$cell.out
    done

The `sed` lines uncomment the `.subckt` and `.ends` lines, which xschem comments out in the netlist of a top-level schematic. The scripts at 3fec958 rewrite their committed schematics byte for byte, so the old netlists are those of the scripts.

| cell | devices | nets | netgen |
|---|---|---|---|
| comparator | 75 | 52 | Circuits match uniquely. |
| detector | 84 | 33 | Circuits match uniquely. |
| sample_hold | 18 | 13 | Circuits match uniquely. |

These results are from netgen 1.5.321 on the schematics of commit ac4652f. To see that the setup catches a difference, single changes were made to a copy of a new netlist and compared the same way. A width, ng or ad changed on one device, a resistor length, a MIM width or a wire-load value each gave "Property errors were found", and a deleted wire load, a deleted divider unit, a trim unit moved from DB to DA or a divider inverter of the wrong drive each gave "Netlists do not match".

The detector's bias was redrawn on commits a6d8b05 and d23e5b5 (a Vgs/R reference and a replica at twelve times its current). The drawn netlist of d23e5b5 was compared the same way with a written one (build/runs/w3/det_written.spice, the netlist of the scratch simulations of that change with the junction sizes added), and netgen reports "Circuits match uniquely" with 91 devices and 35 nets on each side. The table row above is the earlier drawing.

The comparator, detector and hold_compare benches at tt print the same figures on the drawn schematics as on the written ones (`signoff sim signoff/ampcal.toml BENCH --corner tt`, run on commit 3fec958 and again on the drawn schematics). The run logs differ only in ngspice's timing and memory lines.

## Planted fault in the comparator

tests/faults/trim_side.patch swaps the output labels of the trim decoders in xschem/comparator.sch, so that codes 32 to 63 switch units onto DA and codes 0 to 31 onto DB. The [[fault]] entry in signoff/ampcal.toml rebuilds the netlist from the patched schematic and expects the comparator_trim row to fail.

The nominal comparator_offset bench shows the fault at every corner. On commit ac4652f, `signoff sim signoff/ampcal.toml comparator_offset --samples 0` left at most 0.40 mV after trim (0.21 to 0.40 mV over the five corners, limit 1 mV). On a copy with the patch applied and the fault's build run, the same command left 1.48 mV at all five corners, with the trim search ending at code 0 or 63. `signoff run signoff/ampcal.toml --only faults` first runs every row of the specification on a clean copy, so it costs as much as a whole run, and it was stopped here after six minutes. The whole CI run checks the fault.
