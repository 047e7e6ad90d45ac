# Bitcell device sizes
# Width and gate length in um of each device, one finger each. Keep
# cells/bitcell/bitcell.sch in step with them.

set sizes {
    access {type n w 0.42 l 0.15}
    down   {type n w 0.64 l 0.15}
    up     {type p w 0.42 l 0.15}
}
