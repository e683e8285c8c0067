# OpenROAD flow of one block: floorplan on our SITE, the VDDL row fixed, pdngen, placement,
# routing, DEF out. Driven by block/run.py, which writes config.tcl (paths, die/core, the
# VDDL row) beside the outputs:  openroad -exit -no_init block/flow.tcl  (with env BLOCK_CONFIG)
source $::env(BLOCK_CONFIG)

read_lef $TECH_LEF
read_lef $LIB_LEF
read_verilog $VERILOG
link_design $TOP

initialize_floorplan -site $SITE -die_area $DIE -core_area $CORE
make_tracks

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set dbu [$tech getDbUnitsPerMicron]
proc um {v} { return [expr {round($v * $::dbu)}] }

# rows above the VDDL row only hold the upper half of a taller header: remove them, so no
# VDD cell shares the VDDL row's NWell
set vddl_row_y [um [lindex [lindex $VDDL_ROW 0] 3]]
foreach row [$block getRows] {
  if {[lindex [$row getOrigin] 1] > $vddl_row_y} { odb::dbRow_destroy $row }
}

# ---- supplies: VDD / VSS by pdngen, VDDL a special net on the cells' Metal2 line (not routed)
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VDDL -pin_pattern {^VDDL$} -power
global_connect
foreach n {VDD VSS VDDL} {
  set net [$block findNet $n]
  $net setSpecial
  $net setSigType [expr {$n eq "VSS" ? "GROUND" : "POWER"}]
}
# block pins of the supplies (bterms; pdngen puts VDD/VSS pins on its top straps)
foreach n $SUPPLY_PINS {
  set net [$block findNet $n]
  if {[$block findBTerm $n] eq "NULL"} {
    set bt [odb::dbBTerm_create $net $n]
    $bt setIoType INOUT
    $bt setSigType [expr {$n eq "VSS" ? "GROUND" : "POWER"}]
  }
}

# ---- the VDDL row: fixed, abutted left to right in the top row (R0: NWell on top, so no
# other row shares its NWell), the Metal2 line running from cell to cell
proc place_fixed {entry} {
  lassign $entry name master x y orient
  set inst [$::block findInst $name]
  $inst setOrient $orient
  $inst setLocation [um $x] [um $y]
  $inst setPlacementStatus FIRM  ;# odb FIRM is DEF FIXED
}
# blocks first, then no rows (so no followpins, no cells) under them: their own rails abut
# the row's. cut_rows keeps any row that already holds placed cells, so the cells come after.
foreach entry $VDDL_ROW {
  if {[[[$block findInst [lindex $entry 0]] getMaster] getType] eq "BLOCK"} { place_fixed $entry }
}
# (TGO_HALO below: a block's ThickGateOx reaches past its edge, TGO.b/TGO.d to the row below)
cut_rows -halo_width_x 0.96 -halo_width_y $TGO_HALO
foreach entry $VDDL_ROW {
  if {[[[$block findInst [lindex $entry 0]] getMaster] getType] ne "BLOCK"} { place_fixed $entry }
}

# the Metal2 line crosses the empty sites between lv and hv cells on a special wire
set m2 [$tech findLayer Metal2]
set vddl_net [$block findNet VDDL]
set yc [expr {[lindex [lindex $VDDL_ROW 0] 3] + $VDDL_Y}]
set vddl_y0 [um [expr {$yc - $VDDL_W / 2.0}]]
set vddl_y1 [um [expr {$yc + $VDDL_W / 2.0}]]
# (an empty special wire is written as "+ ROUTED ;", which KLayout's DEF reader rejects)
if {[llength $VDDL_BRIDGES] || $VDDL_PIN} { set vddl_sw [odb::dbSWire_create $vddl_net ROUTED] }
foreach gap $VDDL_BRIDGES {
  lassign $gap gx0 gx1
  # overlap each neighbour's line by 0.2 um so the wire and the lines merge
  odb::dbSBox_create $vddl_sw $m2 [um [expr {$gx0 - 0.2}]] $vddl_y0 [um [expr {$gx1 + 0.2}]] $vddl_y1 STRIPE
}
if {$VDDL_PIN} {
  # the VDDL pin: a Metal2 wire from the top die edge down onto the line of a VDDL fill
  set px [um $VDDL_PIN_X]
  set hw [um [expr {$VDDL_W / 2.0}]]
  set y_top [um [lindex $DIE 3]]
  odb::dbSBox_create $vddl_sw $m2 [expr {$px - $hw}] $vddl_y0 [expr {$px + $hw}] $y_top STRIPE
  set bp [odb::dbBPin_create [$block findBTerm VDDL]]
  odb::dbBox_create $bp $m2 [expr {$px - $hw}] [expr {$y_top - [um 1.0]}] [expr {$px + $hw}] $y_top
  $bp setPlacementStatus FIRM
}

# the fixed VDDL cells fill their row segment but for the lv/hv gap: block it for placement
set row_y $vddl_row_y
set row_h [um $ROW_H]
foreach gap $VDDL_BRIDGES {
  lassign $gap gx0 gx1
  odb::dbBlockage_create $block [um $gx0] $row_y [um $gx1] [expr {$row_y + $row_h}]
}

# the row below the hv VDDL cells: their ThickGateOx reaches over the VSS rail, so no lv
# logic there (filler_placement still fills it: fills have no gates)
foreach span $TGO_SHADOW {
  lassign $span sx0 sx1
  odb::dbBlockage_create $block [um $sx0] [expr {$row_y - $row_h}] [um $sx1] $row_y
}

# ---- power grid: Metal1 followpins on the rails, Metal4 / Metal5 straps
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins {Metal5}
add_pdn_stripe -grid grid -layer Metal1 -width $RAIL_W -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.0 -pitch $STRAP_PITCH -offset $STRAP_OFFSET
add_pdn_stripe -grid grid -layer Metal5 -width 1.0 -pitch $STRAP_PITCH -offset $STRAP_OFFSET
add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal4 Metal5}
# blocks (the header) carry VDD/VSS stripes on Metal4: the core straps keep a halo off them
# and the Metal5 straps land on their stripes
set blocks {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] eq "BLOCK"} { lappend blocks [$inst getName] }
}
if {[llength $blocks]} {
  define_pdn_grid -macro -name blocks -instances $blocks -halo {1.0 0 1.0 0} -voltage_domains CORE
  add_pdn_connect -grid blocks -layers {Metal4 Metal5}
}
pdngen

# ---- placement of the rest
set_routing_layers -signal Metal2-Metal4
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 1.0
global_placement -density $DENSITY -pad_left 1 -pad_right 1
detailed_placement
filler_placement $VDD_FILL
# filler_placement ignores blockages: take its fills out of the VDDL row's lv/hv gap again
set vddl_end [um $VDDL_END]
foreach inst [$block getInsts] {
  lassign [$inst getLocation] fx fy
  if {[string match "FILLER_*" [$inst getName]] && $fy == $row_y && $fx < $vddl_end} {
    odb::dbInst_destroy $inst
  }
}
check_placement -verbose

# ---- routing
global_route -allow_congestion
detailed_route -output_drc $OUT_DIR/route_drc.rpt -verbose 0
set nviol [detailed_route_num_drvs]
puts "LHC_ROUTE_VIOLATIONS $nviol"

write_def $OUT_DIR/$TOP.def
write_verilog $OUT_DIR/${TOP}_routed.v
write_db $OUT_DIR/$TOP.odb
