# OpenROAD reads the tech LEF, the standard-cell LEF and the block's LEF; checks from the database (ipmarg views).
# OpenROAD itself is silent on a pin without geometry, a shape outside SIZE and an off-grid SIZE: checked here.
read_lef {{ tech_lef }}
read_lef {{ stdcell_lef }}
read_lef {{ macro_lef }}
set fails 0
set master [[ord::get_db] findMaster {{ name }}]
if {$master eq "NULL"} { puts "FAIL: master {{ name }} not found"; exit 1 }
set W [$master getWidth]; set H [$master getHeight]
set w [ord::dbu_to_microns $W]; set h [ord::dbu_to_microns $H]
set npins 0; set nshapes 0; set nopin {}; set outside 0; set names {}
foreach mt [$master getMTerms] {
  incr npins
  lappend names [$mt getName]
  set n 0
  foreach mp [$mt getMPins] {
    foreach b [$mp getGeometry] {
      incr n
      if {[$b xMin] < 0 || [$b yMin] < 0 || [$b xMax] > $W || [$b yMax] > $H} { incr outside }
    }
  }
  if {$n == 0} { lappend nopin [$mt getName] }
  incr nshapes $n
}
set nobs 0
foreach b [$master getObstructions] {
  incr nobs
  if {[$b xMin] < 0 || [$b yMin] < 0 || [$b xMax] > $W || [$b yMax] > $H} { incr outside }
}
puts "MACRO {{ name }} class=[$master getType] size=${w}x${h} pins=$npins pin_shapes=$nshapes obs_shapes=$nobs"
puts "PINS [lsort $names]"
if {[$master getType] ne "BLOCK"} { puts "FAIL: class [$master getType], not BLOCK"; incr fails }
if {[llength $nopin]} { puts "FAIL: pins without geometry: $nopin"; incr fails }
if {$outside} { puts "FAIL: $outside shapes outside SIZE ${w}x${h}"; incr fails }
set mg [[ord::get_db_tech] getManufacturingGrid]
if {$mg > 0 && ($W % $mg || $H % $mg)} { puts "FAIL: SIZE ${w}x${h} off the manufacturing grid"; incr fails }
set ew [ord::microns_to_dbu {{ expect_w }}]; set eh [ord::microns_to_dbu {{ expect_h }}]
if {$W != $ew || $H != $eh} { puts "FAIL: SIZE ${w}x${h} != layout boundary {{ expect_w }}x{{ expect_h }}"; incr fails }
if {$npins != {{ expect_pins }}} { puts "FAIL: $npins pins, expected {{ expect_pins }}"; incr fails }
foreach mt [$master getMTerms] {
  set s [$mt getSigType]
  if {[string match VDD* [$mt getName]] && $s ne "POWER"} { puts "FAIL: [$mt getName] is $s"; incr fails }
  if {[$mt getName] eq "VSS" && $s ne "GROUND"} { puts "FAIL: VSS is $s"; incr fails }
}
if {$fails} { puts "LEF_CHECK_FAIL"; exit 1 }
puts "LEF_CHECK_OK"
