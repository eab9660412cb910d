# ==============================================================
# flow.tcl  Place and route the block beside kit cells
# ==============================================================

set block_dir [file dirname [file normalize [info script]]]
set platform  $::env(PLATFORM_DIR)

# --------------------------------------------------------------
# Floorplan values, in um
# --------------------------------------------------------------

# Core is a whole number of sites and rows; the margin holds the platform's
# ring (offset 4.5, two 5.0 straps 2.0 apart).
set site_width   0.48
set row_height   3.78
set core_sites   126
set core_rows    15
set margin_sites 42
set margin_rows  5
# tapcell's checkerboard puts a tap every 2 x distance along a row and
# offsets the next row by distance, so a shared VSS rail carries a ptap1
# about every 18 um (LU.b allows 20 um from any N+ Activ).
set tap_distance 18

# --------------------------------------------------------------
# Design
# --------------------------------------------------------------

read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_lef $::env(RITOG_LEF)
read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty $::env(RITOG_LIB)
read_verilog $block_dir/ritog_block.v
link_design ritog_block

# --------------------------------------------------------------
# Floorplan, taps and power
# --------------------------------------------------------------

set core_x0 [expr {$margin_sites * $site_width}]
set core_y0 [expr {$margin_rows * $row_height}]
set core_x1 [expr {$core_x0 + $core_sites * $site_width}]
set core_y1 [expr {$core_y0 + $core_rows * $row_height}]
initialize_floorplan -site CoreSite \
    -die_area  [list 0 0 [expr {$core_x1 + $core_x0}] [expr {$core_y1 + $core_y0}]] \
    -core_area [list $core_x0 $core_y0 $core_x1 $core_y1]

# Metal2 and Metal4 tracks on the cells' 0.48 um grid, half a site in; the
# platform's own put Metal2 on 0.42 um.
make_tracks Metal1    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal2    -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal3    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal4    -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal5    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0

# Rotated dividers, fixed before placement. A block of two rows has VSS on
# both edges, so its corner lies on an even row, whose bottom rail is VSS.
# Both sit between the TopMetal1 straps, away from their via stacks.
proc place_block {name sites rows} {
    global core_x0 core_y0 site_width row_height
    if {$rows % 2} {
        error "$name starts on row $rows, where the rail is VDD"
    }
    place_inst -name $name -orientation R0 -status FIRM \
        -location [list [expr {$core_x0 + $sites * $site_width}] [expr {$core_y0 + $rows * $row_height}]]
}

place_block rotated_stage      36 8
place_block fast_rotated_stage 44 2

# With no halo, an end cap is set against each side of a block. pdngen stops
# the follow-pins 0.44 um short of a block's rails, and the end caps' own
# rails close that gap.
tapcell -distance $tap_distance -tapcell_master ritog_tap -endcap_master ritog_endcap \
    -halo_width_x 0 -halo_width_y 0

source $block_dir/pdn.tcl
pdngen

# --------------------------------------------------------------
# Placement
# --------------------------------------------------------------

place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.5 -skip_io
detailed_placement
check_placement
filler_placement {ritog_fill4 ritog_fill2 ritog_fill1}
check_placement

# --------------------------------------------------------------
# Routing
# --------------------------------------------------------------

set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc 5_route_drc.rpt
set violations [detailed_route_num_drvs]
if {$violations > 0} {
    error "detailed_route left $violations violations, see 5_route_drc.rpt"
}

# --------------------------------------------------------------
# Results and parasitics
# --------------------------------------------------------------

# Written before extraction, which reorders the wires and drops the
# router's minimum-area patches from what is written after it.
write_db  6_final.odb
write_def 6_final.def

# OpenRCX takes each via's resistance from the technology LEF, which holds
# the kit's high-resistance corner (20 Ohm a cut). The typical style of the
# kit's Magic extraction file gives the values set here (9 Ohm a cut).
proc typical_cut_resistance {path} {
    set magic_cuts {Via1 via1 Via2 via2 Via3 via3 Via4 via4 TopVia1 via5 TopVia2 via6}
    set text [read [set channel [open $path]]]
    close $channel
    if {![regexp {\nvariants \(\),\(lvs\)\n(.*?)\nvariants } $text -> typical]} {
        error "$path has no typical extraction style"
    }
    set found {}
    foreach {cut magic} $magic_cuts {
        if {![regexp "\n\\s*contact\\s+$magic\\s+(\\d+)" $typical -> milliohm]} {
            error "$path gives no typical resistance of $magic"
        }
        dict set found $cut [expr {$milliohm / 1000.0}]
    }
    return $found
}

set cut_resistance [typical_cut_resistance $::env(MAGIC_EXTRACTION)]
foreach via [[ord::get_db_tech] getVias] {
    set cuts [lmap box [$via getBoxes] {
        set layer [$box getTechLayer]
        if {[$layer getType] ne "CUT"} continue
        $layer getName
    }]
    set cut [lindex $cuts 0]
    if {[dict exists $cut_resistance $cut]} {
        $via setResistance [expr {[dict get $cut_resistance $cut] / [llength $cuts]}]
    }
}

define_process_corner -ext_model_index 0 typical
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef 6_final.spef
