# The routed design with its parasitics, from the files that the environment names
foreach name [concat {LIBERTY ODB SPEF SDC} $::extra_inputs] {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "[file tail $::script]: $name is not set to a readable file"
    exit 1
  }
}
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $::env(SPEF)
