# Flat Magic extraction of one cell

# Arguments
set gds $::env(EXTRACT_GDS)
set cell $::env(EXTRACT_CELL)
set out $::env(EXTRACT_OUT)

crashbackups stop
drc off

if {[catch {
    # Read the cell
    if {![file readable $gds]} { error "$gds: no such file" }
    gds read $gds
    if {[cellname list exists $cell] eq 0} { error "$gds holds no cell $cell" }
    load $cell
    select top cell
    expand

    # Extract with wiring capacitance and no resistance
    extract no resistance
    extract all

    # Write the top cell flat as a subcircuit, its labels naming the nets
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $out
} problem]} {
    puts "extract: error: $problem"
    exit 1
}

puts "extract: wrote $out"
quit -noprompt
