# The tour's floorplan with a few cells at fixed places, before blocks/tour/abut.tcl runs on them
foreach lef $::env(CASE_LEFS) {
  read_lef $lef
}
read_verilog $::env(CASE_VERILOG)
link_design tour
initialize_floorplan -die_area $::env(CASE_DIE_AREA) -core_area $::env(CASE_CORE_AREA) \
  -site CoreSite -additional_sites $::env(CASE_SITES)

set block [ord::get_db_block]
foreach {name x y orientation} $::env(CASE_PLACES) {
  set inst [$block findInst $name]
  $inst setOrient $orientation
  $inst setLocation [ord::microns_to_dbu $x] [ord::microns_to_dbu $y]
  $inst setPlacementStatus PLACED
}

source $::env(CASE_ABUT)

foreach inst [$block getInsts] {
  lassign [$inst getLocation] x y
  puts "placed [$inst getName] [ord::dbu_to_microns $x] [ord::dbu_to_microns $y] [$inst getOrient]"
}
