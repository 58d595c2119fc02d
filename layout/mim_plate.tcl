# Each MIM size of the lubiq_gm schematic drawn alone and extracted as signoff
# extracts the cell, so that its own plate capacitance can be told from wiring

set schematic build/xschem/lubiq_gm.spice
set out build/layout/mim_plates

# Sizes from the schematic's netlist, continuation lines joined
set file [open $schematic]
set text [string map {"\n+" " "} [read $file]]
close $file
set sizes {}
foreach line [split $text "\n"] {
    if {![regexp -nocase {^x\S*\s.*sky130_fd_pr__cap_mim_m3_1\s} $line]} continue
    if {![regexp -nocase {\sW=([0-9.]+)} $line -> width] || ![regexp -nocase {\sL=([0-9.]+)} $line -> length]} {
        error "a MIM without W and L in $schematic: $line"
    }
    if {[list $width $length] ni $sizes} {lappend sizes [list $width $length]}
}
if {$sizes eq ""} {error "no MIM in $schematic"}

drc off
file mkdir $out
foreach size $sizes {
    lassign $size width length
    set name mim_plate_${width}x${length}
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w $width
    dict set parameters l $length
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_check $parameters]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$parameters]

    load ${name}_drawn -silent
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent 0 0
    select top cell
    flatten $name
    load $name
    select top cell

    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract path $out
    extract all
    ext2spice -p $out -o $out/$name.spice
}
quit -noprompt
