# Sizing input of the sense amplifier

set cell sense_amp
set kit sky130A
set limits signoff/sense_amp.limits.toml
set sizes_file cells/sense_amp/sizes.tcl

# Offset budget in mV
# Size to the 33 mV design target rather than the row's 40 mV, so that the
# fresh draw of mismatch on the extracted netlist still fits within the row.
set offset_target_mv 33.0
set systematic_mv 3.0

# Pairs that the procedure sizes
# Each names the sizes entries that it sets, one instance of each entry whose
# gate is stepped, the device, the fingers and the gate length, and the
# entries of its dummies with their finger counts.
set pairs {
    input  {entries {input} probes {XMIN1} device nfet_01v8_lvt fingers 4 l 0.25
            dummies {input_dummy 2}}
    nlatch {entries {nlatch} probes {XMNL1} device nfet_01v8_lvt fingers 4 l 0.15
            dummies {nlatch_dummy 4}}
}

# Devices whose mismatch counts but which keep their sizes
# The footer is common to both sides, so it is left out. The equaliser is a
# single device, so its own sigma counts rather than that of a pair.
set fixed {XMPL1 XMRS1 XMRP XMEQ XMKP1 XMB1N XMB1P}
set single {XMEQ}

# Instances of each sizes entry in the schematic
set instances {
    input      {MIN1 MIN2}
    footer     {MFT}
    nlatch     {MNL1 MNL2}
    platch     {MPL1 MPL2}
    reset      {MRS1 MRS2}
    pq_reset   {MRP MRQ}
    equaliser  {MEQ}
    keeper     {MKP1 MKP2}
    inverter_n {MB1N MB2N}
    inverter_p {MB1P MB2P}
    input_dummy  {MDI}
    nlatch_dummy {MDP MDQ}
}

# Sizes that the procedure does not choose
# The footer is 1 x 1.26/0.15 um drawn as two fingers around a shared drain.
set kept {
    footer     {type n w 0.63 l 0.15 fingers 2}
    platch     {type p w 0.84 l 0.35 fingers 1}
    reset      {type p w 0.84 l 0.35 fingers 1}
    pq_reset   {type p w 0.42 l 0.35 fingers 1}
    equaliser  {type p w 0.84 l 0.35 fingers 1}
    keeper     {type p w 0.42 l 0.35 fingers 1}
    inverter_n {type n w 0.42 l 0.15 fingers 1}
    inverter_p {type p w 1.26 l 0.35 fingers 1}
}

# Order of the entries in the sizes file
set order {input input_dummy footer nlatch nlatch_dummy platch reset pq_reset equaliser keeper inverter_n inverter_p}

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
