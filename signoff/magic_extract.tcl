# orrery: Magic 8.3 parasitic-capacitance extraction of one flat GDS cell.
# Driven by signoff/extract.py, which prepares the GDS (inductor and varactor removed, flattened).
# Run in the output folder:
#   EXTRACT_GDS=flat.gds EXTRACT_TOP=lc_core EXTRACT_OUT=lc_core_magic.spice \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc magic_extract.tcl
# Writes <top>.ext, $EXTRACT_OUT and, only when every step ran, magic_done.txt.
# Errors are printed as "MAGIC-ERROR: <step>: <message>" and Magic quits without magic_done.txt.

proc fail {step msg} {
    puts stdout "MAGIC-ERROR: $step: $msg"
    quit -noprompt
}

foreach v {EXTRACT_GDS EXTRACT_TOP EXTRACT_OUT} {
    if {![info exists env($v)]} { fail setup "environment variable $v is not set" }
}
set gds $env(EXTRACT_GDS)
set top $env(EXTRACT_TOP)
set out $env(EXTRACT_OUT)
file delete -force magic_done.txt $out

if {[tech name] != "ihp-sg13g2"} { fail setup "technology is [tech name], not ihp-sg13g2 (wrong rcfile?)" }
if {![file readable $gds]} { fail "gds read" "cannot read $gds" }

if {[catch {gds read $gds} err]} { fail "gds read" $err }
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    fail load "cell $top not in $gds (cells: [cellname list allcells])"
}
if {[catch {load $top} err]} { fail load $err }
select top cell

# capacitance (area, perimeter/fringe, coupling) only; no resistance network
extract style ngspice
extract do capacitance
extract do coupling
extract no resistance
extract no length
if {[catch {extract all} err]} { fail extract $err }
if {![file exists $top.ext]} { fail extract "$top.ext was not written" }

ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge none
ext2spice hierarchy off
ext2spice subcircuit top on
if {[catch {ext2spice -o $out} err]} { fail ext2spice $err }
if {![file exists $out]} { fail ext2spice "$out was not written" }

set fh [open magic_done.txt w]
puts $fh "ok"
close $fh
quit -noprompt
