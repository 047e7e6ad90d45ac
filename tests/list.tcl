# Own tests and signoff configurations

set tests {
    {runner {tclsh tests/runner_test.tcl}}
    {library {magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/layout/test_library.tcl}}
    {sae_check_logic {tclsh tests/test_sae_check.tcl}}
    {offset_unresolved {tclsh tests/test_offset_unresolved.tcl}}
    {sae_charge {make extract && tclsh checks/sae_charge.tcl}}
}

set signoff {
    signoff/sense_amp.toml
}
