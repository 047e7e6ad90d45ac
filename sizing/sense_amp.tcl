# Sizing input of the sense amplifier

set cell sense_amp
set kit sky130A
set limits signoff/sense_amp.limits.toml
set sizes_file cells/sense_amp/sizes.tcl

# Systematic part of the offset budget in mV
set systematic_mv 3.0

# Pairs that the procedure sizes
# Each names the sizes entries that it sets, one instance of each entry whose
# gate is stepped, the device, the fingers and the gate length. The feed and
# PMOS latch pairs share one strip in the layout, so they share one size.
set pairs {
    input  {entries {input} probes {XMIN1} device nfet_01v8_lvt fingers 4 l 0.35}
    nlatch {entries {nlatch} probes {XMNL1} device nfet_01v8_lvt fingers 4 l 0.15}
    pmos   {entries {feed platch} probes {XMPD1 XMPL1} device pfet_01v8_lvt fingers 4 l 0.35}
}

# Devices whose mismatch counts but which keep their sizes
# The footer and the SAEB inverter are common to both sides, and the second
# output inverters act after the decision, so they are left out.
set fixed {XMPR1 XMRS1 XMB1P XMB1N}

# Instances of each sizes entry in the schematic
set instances {
    input     {MIN1 MIN2}
    footer    {MFT1}
    precharge {MPR1 MPR2}
    feed      {MPD1 MPD2}
    platch    {MPL1 MPL2}
    nlatch    {MNL1 MNL2}
    reset     {MRS1 MRS2}
    enable_n  {MSN}
    enable_p  {MSP}
    buf1_n    {MB1N MB3N}
    buf1_p    {MB1P MB3P}
    buf2_n    {MB2N MB4N}
    buf2_p    {MB2P MB4P}
}

# Sizes that the procedure does not choose
set kept {
    footer    {type n w 0.84 l 0.2 fingers 1}
    precharge {type p w 0.42 l 0.35 fingers 1}
    reset     {type n w 0.42 l 0.15 fingers 1}
    enable_n  {type n w 0.84 l 0.15 fingers 1}
    enable_p  {type p w 0.42 l 0.35 fingers 1}
    buf1_n    {type n w 1.26 l 0.15 fingers 1}
    buf1_p    {type p w 0.42 l 0.35 fingers 1}
    buf2_n    {type n w 0.84 l 0.15 fingers 1}
    buf2_p    {type p w 1.68 l 0.35 fingers 1}
}

# Order of the entries in the sizes file
set order {input footer precharge feed platch nlatch reset enable_n enable_p buf1_n buf1_p buf2_n buf2_p}

# Least finger width in um
set min_width 0.42

# Gate step of the referral runs in mV
set step_mv 10.0

# Biases on the other input device in mV, tried in turn
# A symmetric netlist cannot decide at zero input, so the trip point is moved
# off it. Where a search still stops on a wide bracket, the next bias is tried.
set biases {5.0 6.3 3.7}

# Widths within this fraction of what the gains ask for are settled
set tolerance 0.03

# Part of the way, in ratio, that each pass moves the widths
set step_fraction 0.7

# Largest number of passes of measuring the gains and resizing
set passes 10
