# A list with no tests

set tests {}
