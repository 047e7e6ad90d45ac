# A signoff run that cannot pass

set tests {}

set signoff {
    tests/cases/runner_no_spec.toml
}
