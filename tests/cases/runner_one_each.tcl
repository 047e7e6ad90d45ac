# One passing and one failing test
# The passing test waits, so that with two or more jobs the failing one
# finishes first and the tally must still follow the list's order.

set tests {
    {passing {sleep 1; echo "all good"}}
    {failing {echo "first line"; echo "expected failure"; exit 3}}
}
