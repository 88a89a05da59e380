# Parasitic extraction (devices + R + C with coupling) of one GDS cell with Magic, IHP SG13G2.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         signoff/pex.tcl
#
# Driven by environment variables (Magic's Tcl reads them from ::env):
#   PEX_GDS       the GDS file to read                                   (required)
#   PEX_TOP       its top cell                                           (required)
#   PEX_OUT       run folder; the .ext files and <TOP>.pex.spice go here (required)
#   PEX_PORTS     a SPICE file holding the schematic's `.subckt <TOP> ...` line (continuation
#                 lines allowed): its ports, in its order, become the layout's ports 1..N (required)
#   PEX_FLATGLOB  cell-name globs flattened on read, blank-separated
#                 (default "rppd* nmos* pmos* ptap1* ntap1* *__rppd* *__nmos* *__pmos* *__ptap1*
#                 *__ntap1*": the kit's PCells, named after the device, and the same cells once the
#                 tiler has prefixed them with the block's name, <top>__rppd etc.; unflattened
#                 they become `.subckt rppd` etc. and shadow the kit's models)
#   PEX_FLATTEN   1 (default): flatten the whole hierarchy under <TOP> before extraction, so R and
#                 C are extracted across cell boundaries; 0: extract hierarchically (not used by
#                 ladder.pex, whose checks expect one flat .subckt)
#   PEX_RTOL      extresist tolerance (default 10)
#   PEX_RSKIP     layer types left out of the resistance network (default "pwell"): the p-substrate
#                 is otherwise extracted as a 3 kohm/sq resistor mesh that ties every device bulk to
#                 the substrate tap through kilo-ohms; skipped, the substrate net stays one node
#                 while its metal is still extracted ("none": skip nothing). With pwell skipped,
#                 extresist prints "Missing substrate connection of device ... on net VSS" for
#                 each bulk terminal and ties it to the net's main node: expected.
#
# Writes <PEX_OUT>/<TOP>.pex.spice (ngspice format: devices as X-calls of the kit's subcircuits,
# R from extresist, C to substrate and coupling C, thresholds 0). Prints PEX_TCL_DONE at the end;
# on an error prints "PEX_TCL_ERROR: ..." and exits 2. Shorted ports: Magic's extractor warns
# `Ports "A" and "B" are electrically shorted`; this script then stops with exit 2 before
# extresist (which crashes on them), and the caller (ladder/pex.py) also fails on the warning.

proc pex_fail {msg} {
    puts stdout "PEX_TCL_ERROR: $msg"
    flush stdout
    exit 2
}

proc pex_env {name {default ""} {required 0}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$required} { pex_fail "environment variable $name is not set" }
    return $default
}

# The port names of `.subckt <top>` in a SPICE file, in order (parameters `x=y` dropped).
proc pex_read_ports {path top} {
    if {[catch {open $path r} f]} { pex_fail "cannot read port file $path" }
    set joined {}
    set cur ""
    while {[gets $f line] >= 0} {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} { continue }
        if {[string index $t 0] eq "+"} {
            append cur " " [string range $t 1 end]
        } else {
            if {$cur ne ""} { lappend joined $cur }
            set cur $t
        }
    }
    if {$cur ne ""} { lappend joined $cur }
    close $f
    foreach l $joined {
        set w [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [string tolower [lindex $w 1]] eq [string tolower $top]} {
            set ports {}
            foreach p [lrange $w 2 end] {
                if {[string first "=" $p] >= 0} { break }
                lappend ports $p
            }
            return $ports
        }
    }
    pex_fail "no `.subckt $top` line in $path"
}

# Repeatable output order (the kit's magicrc seeds from the clock).
catch {random seed 20261217}

set gds      [file normalize [pex_env PEX_GDS "" 1]]
set top      [pex_env PEX_TOP "" 1]
set outdir   [file normalize [pex_env PEX_OUT "" 1]]
set portfile [file normalize [pex_env PEX_PORTS "" 1]]
set flatglob [pex_env PEX_FLATGLOB "rppd* nmos* pmos* ptap1* ntap1* *__rppd* *__nmos* *__pmos* *__ptap1* *__ntap1*"]
set flatten  [pex_env PEX_FLATTEN 1]
set rtol     [pex_env PEX_RTOL 10]
set rskip    [pex_env PEX_RSKIP "pwell"]

if {![file isfile $gds]} { pex_fail "GDS not found: $gds" }
file mkdir $outdir
cd $outdir
set ports [pex_read_ports $portfile $top]
if {[llength $ports] == 0} { pex_fail "`.subckt $top` in $portfile has no ports" }
puts stdout "PEX: gds=$gds top=$top out=$outdir ports=[llength $ports] flatten=$flatten rtol=$rtol rskip=$rskip"

# ---- read ---------------------------------------------------------------------------------
foreach g $flatglob { gds flatglob $g }
gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    pex_fail "cell $top not found in $gds"
}
load $top
if {$flatten} {
    # Flatten into a scratch cell, drop the original, and give the flat cell the top's name,
    # so the netlist is `.subckt <top>`. Labels of subcells come along with hierarchical names
    # (e.g. tile_0/A), never colliding with the top's own labels.
    set flat "${top}__pexflat"
    flatten $flat
    load $flat
    cellname delete $top
    cellname rename $flat $top
    load $top
}
select top cell

# ---- ports: the schematic's, in its order -------------------------------------------------
# First demote every existing port (e.g. text read from a pin layer) that is not a schematic
# port, and move the others out of the way of the indices 1..N.
set want [dict create]
foreach p $ports { dict set want $p 1 }
set stray {}
set existing {}
set p [port first]
while {$p ne "" && $p != -1} {
    set nxt [port $p next]
    set name [port $p name -quiet]
    if {$name ne ""} { lappend existing $name }
    if {$nxt eq $p} { break }
    set p $nxt
}
set hi [expr {[llength $ports] + 1000}]
foreach name $existing {
    if {[dict exists $want $name]} {
        port $name index $hi
        incr hi
    } else {
        lappend stray $name
    }
}
if {[llength $stray] > 0} {
    # A pin in the layout that the schematic does not have: keep it as a port so that it shows
    # in the header and the caller's port check fails on it.
    puts stdout "PEX: layout ports not in the schematic: $stray"
}
set missing {}
set i 1
foreach p $ports {
    set idx [port $p index -quiet]
    if {$idx ne ""} {
        port $p index $i
    } else {
        set layer ""
        catch {set layer [goto $p]}
        if {$layer eq ""} {
            lappend missing $p
            continue
        }
        port $p make $i
    }
    incr i
}
if {[llength $missing] > 0} { pex_fail "no label in $top for schematic port(s): $missing" }
select clear

# ---- extract ------------------------------------------------------------------------------
extract style ngspice()
extract do local
extract do capacitance
extract do coupling
extract no resistance
extract all

# Extraction warnings live in Magic's feedback list (with -dnull nothing shows them): print them.
set nfb 0
catch {set nfb [feedback count]}
puts stdout "PEX: extract feedback entries: $nfb"
for {set k 1} {$k <= $nfb} {incr k} {
    # prints "Feedback #k: <message>"
    catch {feedback find $k}
}

# Shorted ports: Magic warns `Ports "A" and "B" are electrically shorted` and writes an
# `equiv "A" "B"` line; extresist then crashes. Stop here with a clear message instead.
set extfile [file join $outdir ${top}.ext]
if {[catch {open $extfile r} f]} { pex_fail "extraction wrote no $extfile" }
set extports [dict create]
set shorts {}
set equivs {}
while {[gets $f line] >= 0} {
    if {[regexp {^port\s+"([^"]+)"} $line -> name]} { dict set extports $name 1 }
    if {[regexp {^equiv\s+"([^"]+)"\s+"([^"]+)"} $line -> a b]} { lappend equivs [list $a $b] }
}
close $f
foreach e $equivs {
    lassign $e a b
    if {[dict exists $extports $a] && [dict exists $extports $b]} { lappend shorts "$a=$b" }
}
puts stdout "PEX: [dict size $extports] ports in the .ext, [llength $equivs] equiv lines, port pairs on one net: [llength $shorts]"; flush stdout
if {[llength $shorts] > 0} { pex_fail "ports electrically shorted in $top: $shorts" }

extresist tolerance $rtol
if {$rskip ne "" && $rskip ne "none"} { extresist skip $rskip }
extresist all

ext2spice format ngspice
ext2spice scale off
ext2spice merge none
ext2spice subcircuit top on
ext2spice hierarchy [expr {$flatten ? "off" : "on"}]
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o ${top}.pex.spice

if {![file isfile [file join $outdir ${top}.pex.spice]]} { pex_fail "ext2spice wrote no ${top}.pex.spice" }
puts stdout "PEX_TCL_DONE [file join $outdir ${top}.pex.spice]"
flush stdout
quit -noprompt
