# Sense amplifier device sizes
#
# Sized before the sizing procedure exists: the input pair from the kit's
# Pelgrom coefficient, the rest for speed after the first layout; see
# doc/topology.md.
# Each entry gives the device type, the width of one finger and the gate length
# in um, and the number of fingers of each device. Pairs are drawn as ABBA
# pairs of two-finger units, so their finger count is 4.

set sizes {
    input     {type n w 1.0  l 0.35 fingers 4}
    footer    {type n w 0.84 l 0.2 fingers 1}
    precharge {type p w 0.42 l 0.35 fingers 1}
    feed      {type p w 0.84 l 0.35 fingers 4}
    platch    {type p w 0.84 l 0.35 fingers 4}
    nlatch    {type n w 0.42 l 0.15 fingers 4}
    reset     {type n w 0.42 l 0.15 fingers 1}
    enable_n  {type n w 0.84 l 0.15 fingers 1}
    enable_p  {type p w 0.42 l 0.35 fingers 1}
    buf1_n    {type n w 1.26 l 0.15 fingers 1}
    buf1_p    {type p w 0.42 l 0.35 fingers 1}
    buf2_n    {type n w 0.84 l 0.15 fingers 1}
    buf2_p    {type p w 1.68 l 0.35 fingers 1}
}
