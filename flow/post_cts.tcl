# Plain names for the clock tree

# The tree builder names its buffers and nets after the bus ports ph_raw[k], and write_spef leaves
# those brackets unescaped, so read_spef would miss every tree net and the final timing would run
# without their parasitics. We replace the brackets before anything is extracted.
set block [ord::get_db_block]
foreach net [$block getNets] {
  set name [$net getName]
  if { [regexp {^clk.*\[} $name] || [regexp {^ph_raw\[\d\]_} $name] } {
    $net rename [string map {[ _ ] _ \\ {}} $name]
  }
}
foreach inst [$block getInsts] {
  set name [$inst getName]
  if { [regexp {^clk.*\[} $name] } {
    $inst rename [string map {[ _ ] _ \\ {}} $name]
  }
}
