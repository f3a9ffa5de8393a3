# orrery: Magic 8.3 parasitic extraction of one flat GDS cell: capacitance (area, fringe,
# coupling), and with EXTRACT_RES=1 also the wire resistance networks (extresist; the flat
# cell is what extresist handles reliably).
# Driven by signoff/extract.py, which prepares the GDS (inductor and varactor removed, flattened).
# Run in the output folder:
#   EXTRACT_GDS=flat.gds EXTRACT_TOP=lc_core EXTRACT_OUT=lc_core_magic.spice \
#   EXTRACT_STYLE='ngspice(hrhc)' EXTRACT_RES=0 \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc magic_extract.tcl
# Writes <top>.ext, $EXTRACT_OUT and, only when every step ran, magic_done.txt.
# Errors are printed as "MAGIC-ERROR: <step>: <message>" and Magic quits without magic_done.txt.

proc fail {step msg} {
    puts stdout "MAGIC-ERROR: $step: $msg"
    quit -noprompt
}

foreach v {EXTRACT_GDS EXTRACT_TOP EXTRACT_OUT EXTRACT_STYLE EXTRACT_RES} {
    if {![info exists env($v)]} { fail setup "environment variable $v is not set" }
}
set gds $env(EXTRACT_GDS)
set top $env(EXTRACT_TOP)
set out $env(EXTRACT_OUT)
set style $env(EXTRACT_STYLE)
set res $env(EXTRACT_RES)
file delete -force magic_done.txt $out

if {[tech name] != "ihp-sg13g2"} { fail setup "technology is [tech name], not ihp-sg13g2 (wrong rcfile?)" }
if {![file readable $gds]} { fail "gds read" "cannot read $gds" }

if {[catch {gds read $gds} err]} { fail "gds read" $err }
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    fail load "cell $top not in $gds (cells: [cellname list allcells])"
}
if {[catch {load $top} err]} { fail load $err }
select top cell

# the RC corner: one variant of the kit's ngspice extraction style (sheet and capacitance tables)
if {[catch {extract style $style} err]} { fail style $err }
extract do capacitance
extract do coupling
extract no length
if {$res} { extract do resistance } else { extract no resistance }
if {[catch {extract all} err]} { fail extract $err }
if {![file exists $top.ext]} { fail extract "$top.ext was not written" }
if {$res} {
    # the resistance networks of every net, into <top>.res.ext; ports and labels stay nodes
    ext2sim labels on
    if {[catch {ext2sim} err]} { fail ext2sim $err }
    extresist tolerance 1
    if {[catch {extresist all} err]} { fail extresist $err }
    if {![file exists $top.res.ext]} { fail extresist "$top.res.ext was not written" }
    ext2spice extresist on
    ext2spice rthresh 0
}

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
