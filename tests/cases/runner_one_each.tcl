# One passing and one failing test

set tests {
    {passing {echo "all good"}}
    {failing {echo "first line"; echo "expected failure"; exit 3}}
}
