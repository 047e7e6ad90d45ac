# Project tests

set tests {
    {runner {tclsh tests/runner_test.tcl}}
    {magic_batch {tclsh tests/test_magic_batch.tcl}}
    {library {scripts/magic_batch.sh tests/layout/test_library.tcl}}
    {sae_check_logic {tclsh tests/test_sae_check.tcl}}
    {offset_unresolved {tclsh tests/test_offset_unresolved.tcl}}
    {energy_drift {tclsh tests/test_energy_drift.tcl}}
    {back_to_back {tclsh tests/test_back_to_back.tcl}}
    {offset_in_use {tclsh tests/test_offset_in_use.tcl}}
    {offset_ramp {tclsh tests/test_offset_ramp.tcl}}
    {offset_agreement_logic {tclsh tests/test_offset_agreement.tcl}}
    {topology_summary {tclsh tests/test_topology_summary.tcl}}
    {sizing_logic {tclsh tests/test_sizing.tcl}}
    {sizing_gain {tclsh tests/test_sizing_gain.tcl}}
    {sizes_schematic {tclsh tests/test_sizes_schematic.tcl}}
    {sae_charge {make extract && tclsh checks/sae_charge.tcl}}
    {coefficients {tclsh tests/test_coefficients.tcl}}
    {bitline {tclsh tests/test_bitline.tcl}}
    {leakage {tclsh tests/test_leakage.tcl}}
    {layout_check {tclsh tests/test_layout_check.tcl}}
    {wiring_logic {tclsh tests/test_wiring.tcl}}
    {wiring_hand {make extract && tclsh tests/test_wiring_hand.tcl}}
}
