# the routed netlist with simple instance names, and its delays at the typical corner for Icarus

source [file join [file dirname [info script]] design.tcl]

# fill cells have no function and no power, and they slow down the annotation by name in Icarus
set fill_cells {}
foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
        if {[$master getType] eq "CORE_SPACER"} {
            lappend fill_cells [$master getName]
        }
    }
}
write_verilog -remove_cells $fill_cells $::env(POWER_NETLIST)
write_sdf -include_typ -no_timestamp -no_version -digits 4 $::env(POWER_SDF)
