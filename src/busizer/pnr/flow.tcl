# busizer block flow in plain OpenROAD Tcl (driven by busizer.pnr.flow).
# Inputs come from environment variables set by the driver:
#   BZ_TLEF BZ_LEF BZ_LIB BZ_VERILOG BZ_TOP BZ_OUT BZ_PLATFORM
#   BZ_DIE BZ_CORE (llx lly urx ury, um)  BZ_TAP_DISTANCE (um)
#   BZ_TAP BZ_FILLERS BZ_THREADS BZ_PDN_PITCH BZ_PDN_OFFSET
# Every stage prints "BZ_STAGE <name> <seconds>" for the driver; counts are
# printed as "BZ_COUNT <what> <n>".

proc bz_env {k} { return $::env($k) }
set out [bz_env BZ_OUT]
set t_start [clock milliseconds]
set t_last $t_start
proc bz_stage {name} {
    global t_last
    set now [clock milliseconds]
    puts "BZ_STAGE $name [format %.2f [expr {($now - $t_last) / 1000.0}]]"
    set t_last $now
}

set_thread_count [bz_env BZ_THREADS]

# ---------------------------------------------------------------- read
read_lef [bz_env BZ_TLEF]
read_lef [bz_env BZ_LEF]
read_liberty [bz_env BZ_LIB]
read_verilog [bz_env BZ_VERILOG]
link_design [bz_env BZ_TOP]
bz_stage read

# ---------------------------------------------------------------- floorplan
initialize_floorplan -die_area [bz_env BZ_DIE] -core_area [bz_env BZ_CORE] \
    -site busizer_site
# the kit platform's routing tracks (li1/met1..met5 pitches and offsets)
source [bz_env BZ_PLATFORM]/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
bz_stage floorplan

# ---------------------------------------------------------------- taps
# Every row gets its own taps (not the kit's checkerboard): our rows are
# 16 tracks tall, so a row-to-row diagonal would put devices of an untapped
# row ~15 um from the nearest tap. Taps are spread evenly so that no point of
# a row is farther than BZ_TAP_DISTANCE from a tap centre.
proc bz_taps {master_name dist} {
    set block [ord::get_db_block]
    set master [[ord::get_db] findMaster $master_name]
    set tw [$master getWidth]
    set dbu [$block getDbUnitsPerMicron]
    set d [expr {round($dist * $dbu)}]
    set n 0
    set r 0
    foreach row [$block getRows] {
        set bb [$row getBBox]
        set x0 [$bb xMin]
        set x1 [$bb xMax]
        set sw [[$row getSite] getWidth]
        set w [expr {$x1 - $x0}]
        set k [expr {max(1, int(ceil(double($w) / (2.0 * $d))))}]
        for {set i 0} {$i < $k} {incr i} {
            set c [expr {$x0 + ($i + 0.5) * $w / $k}]
            set x [expr {$x0 + int(round(($c - $tw / 2.0 - $x0) / $sw)) * $sw}]
            set x [expr {max($x0, min($x, $x1 - $tw))}]
            set inst [odb::dbInst_create $block $master "TAP_${r}_${i}"]
            $inst setOrient [$row getOrient]
            $inst setLocation $x [$bb yMin]
            $inst setPlacementStatus FIRM
            incr n
        }
        incr r
    }
    puts "BZ_COUNT taps $n"
}
bz_taps [bz_env BZ_TAP] [bz_env BZ_TAP_DISTANCE]
bz_stage tapcell

# ---------------------------------------------------------------- power
# VPB/VNB are tied to VPWR/VGND by global connections (the tap cell ties
# the wells in silicon); rows share their rails by abutment, met1
# followpins carry them along the rows, met4 straps join the rows.
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch [bz_env BZ_PDN_PITCH] \
    -offset [bz_env BZ_PDN_OFFSET] -extend_to_core_ring
add_pdn_connect -grid grid -layers {met1 met4}
pdngen
bz_stage pdn

# ---------------------------------------------------------------- placement
set_routing_layers -signal met1-met4
global_placement -density [bz_env BZ_DENSITY] -pad_left 1 -pad_right 1
bz_stage global_place
detailed_placement
optimize_mirroring
check_placement -verbose
bz_stage detail_place
filler_placement [bz_env BZ_FILLERS]
check_placement -verbose
bz_stage fill

# ---------------------------------------------------------------- routing
set_global_routing_layer_adjustment met1-met4 0.2
global_route -guide_file $out/route.guide -congestion_report_file $out/grt_congestion.rpt \
    -verbose
bz_stage global_route
detailed_route -output_drc $out/drt_drc.rpt -output_maze $out/maze.log \
    -droute_end_iter 64 -verbose 1
bz_stage detail_route

# the driver counts the router's violations from drt_drc.rpt and its log,
# and the antenna violations from antenna.rpt (busizer.pnr.reports)
check_antennas -report_file $out/antenna.rpt

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    set t [$net getSigType]
    if {$t eq "POWER" || $t eq "GROUND"} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "BZ_COUNT unrouted_nets $unrouted"

write_def $out/[bz_env BZ_TOP].def
write_db $out/[bz_env BZ_TOP].odb
write_verilog -include_pwr_gnd $out/[bz_env BZ_TOP].pnr.v
bz_stage write
puts "BZ_DONE"
exit
