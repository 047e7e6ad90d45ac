# Tests that must fail without running to a pass

set tests {
    {no_command {tmc_no_such_command --version}}
    {no_file {tclsh tests/cases/no_such_test.tcl}}
    {too_slow {sleep 60} 1}
}
