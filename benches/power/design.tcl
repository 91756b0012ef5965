# the routed logic at the typical corner with its parasitics, for the netlist and power scripts

read_liberty $::env(POWER_LIBERTY)
read_db $::env(POWER_ODB)
set ::clock_tree_built 1
read_sdc $::env(POWER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(POWER_SPEF)

# Icarus reads a dot in an escaped instance name of an sdf file as a hierarchy divider, so every instance whose
# name is not a plain identifier is renamed after its database id, the same way in both scripts
set block [ord::get_db_block]
foreach instance [$block getInsts] {
    set name [$instance getName]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        set new_name "cell_[$instance getId]"
        if {[$block findInst $new_name] ne "NULL" || ![$instance rename $new_name]} {
            error "cannot rename $name to $new_name"
        }
    }
}
