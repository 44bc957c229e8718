# Batch DRC + extraction in one Magic process.
# Driven by busizer.signoff.magic: the caller defines, before sourcing this file,
#   bz_gds bz_top bz_do_drc bz_do_ext bz_do_pex
# and runs Magic in the work directory (all .ext/.spice land there).
# Every result is printed on a line starting with "BZ_" for the Python parser;
# a missing BZ_DONE line means the script stopped early (Magic aborts a
# script on the first Tcl error), which the caller treats as a failure.

proc bz_puts {args} { puts [join $args "\t"]; flush stdout }

gds read $bz_gds
if {[lsearch -exact [cellname list allcells] $bz_top] < 0} {
    bz_puts BZ_ERROR "top cell $bz_top not in $bz_gds"
    quit -noprompt
}
load $bz_top
select top cell
bz_puts BZ_SCALE [cif scale out]

if {$bz_do_drc} {
    # DRC on a flattened copy so errors inside subcells are listed too
    # (drc listall why only reports the edit cell).
    set flat "${bz_top}__bzflat"
    flatten $flat
    load $flat
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set total 0
    set errs [drc listall why]
    set s [cif scale out]
    foreach {why boxes} $errs {
        set ub [lsort -unique $boxes]
        set n [llength $ub]
        incr total $n
        bz_puts BZ_DRC_RULE $n $why
        foreach b $ub {
            set um {}
            foreach v $b { lappend um [format %.3f [expr {$v * $s}]] }
            bz_puts BZ_DRC_BOX $why $um
        }
    }
    bz_puts BZ_DRC_TOTAL $total
    load $bz_top
    select top cell
}

if {$bz_do_ext} {
    extract do local
    if {$bz_do_pex} {
        extract do coupling
        # (extract do resistance: crashes Magic 8.3.629 on cells without devices; extresist below does the R extraction)
    }
    extract all
    ext2spice lvs
    if {[catch {ext2spice -o ${bz_top}.lvs.spice} msg]} { bz_puts BZ_ERROR "ext2spice lvs: $msg" }
    bz_puts BZ_EXT_LVS ${bz_top}.lvs.spice
    set ndev 0
    if {![catch {open ${bz_top}.lvs.spice r} fh]} {
        foreach ln [split [read $fh] "\n"] { if {[regexp -nocase {^[xm]} $ln]} { incr ndev } }
        close $fh
    }
    if {$bz_do_pex && $ndev == 0} {
        # extresist segfaults Magic 8.3.629 on a cell without devices (tap, fill)
        bz_puts BZ_PEX_SKIPPED "no devices"
        set bz_do_pex 0
    }
    if {$bz_do_pex} {
        # Parasitics on a flattened copy: extresist segfaults Magic 8.3.629 on
        # hierarchies whose cells have no devices of their own (tap + cell rows).
        # The Python side renames the subcircuit back to $bz_top.
        set pflat "${bz_top}__bzpex"
        flatten $pflat
        load $pflat
        select top cell
        extract all
        # the same cell without resistance: the capacitance of record (signoff/pex.py
        # counts the R+C netlist's capacitance once against it, Magic issue #550)
        ext2spice lvs
        ext2spice cthresh 0
        if {[catch {ext2spice -o ${bz_top}.conly.spice} msg]} { bz_puts BZ_ERROR "ext2spice conly: $msg" }
        bz_puts BZ_EXT_CONLY ${bz_top}.conly.spice
        extresist tolerance 10
        if {[catch {extresist all} msg]} { bz_puts BZ_WARN "extresist: $msg" }
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice rthresh 0
        ext2spice extresist on
        if {[catch {ext2spice -o ${bz_top}.pex.spice} msg]} { bz_puts BZ_ERROR "ext2spice pex: $msg" }
        bz_puts BZ_EXT_PEX ${bz_top}.pex.spice $pflat
    }
}
bz_puts BZ_DONE
quit -noprompt
