# Rule table of tyrmatchcells

namespace eval tmc {
    variable rules [dict create]
    variable limits [dict create]
}

# Record one rule value in micrometres with the kit rule that sets it
proc tmc::Rule {key value name} {
    variable rules
    dict set rules $key [list $value $name]
}

# Grid
tmc::Rule grid                     0.005  x.1b

# Poly
tmc::Rule poly_width               0.150  poly.1a
tmc::Rule pfet_lvt_length          0.350  poly.1b
tmc::Rule poly_space               0.210  poly.2
tmc::Rule poly_diff_space          0.075  poly.4
tmc::Rule poly_tap_space           0.055  poly.5
tmc::Rule diff_past_gate           0.250  poly.7
tmc::Rule poly_past_diff           0.130  poly.8

# Diffusion and tap
tmc::Rule diff_width               0.150  difftap.1
tmc::Rule fet_width                0.420  difftap.2
tmc::Rule diff_space               0.270  difftap.3
tmc::Rule nwell_over_pdiff         0.180  difftap.8
tmc::Rule nwell_over_ntap          0.180  difftap.10
tmc::Rule ptap_nwell_space         0.130  difftap.11

# N-well
tmc::Rule nwell_width              0.840  nwell.1

# Licon
tmc::Rule licon_size               0.170  licon.1
tmc::Rule licon_space              0.170  licon.2
tmc::Rule diff_over_licon          0.040  licon.5a
tmc::Rule diff_over_licon_one      0.060  licon.5c
tmc::Rule tap_over_licon_one       0.120  licon.7
tmc::Rule poly_over_licon          0.050  licon.8
tmc::Rule poly_over_licon_one      0.080  licon.8a
tmc::Rule polycont_pdiff_space     0.235  licon.9
tmc::Rule licon_gate_space         0.055  licon.11
tmc::Rule polycont_diff_space      0.190  licon.14

# Local interconnect
tmc::Rule li_width                 0.170  li.1
tmc::Rule li_space                 0.170  li.3
tmc::Rule li_over_licon_one        0.080  li.5
tmc::Rule li_area                  0.0561 li.6

# Mcon and metal 1
tmc::Rule mcon_size                0.170  ct.1
tmc::Rule mcon_space               0.190  ct.2
tmc::Rule m1_width                 0.140  m1.1
tmc::Rule m1_space                 0.140  m1.2
tmc::Rule m1_over_mcon             0.030  m1.4
tmc::Rule m1_over_mcon_one         0.060  m1.5
tmc::Rule m1_area                  0.083  m1.6

# Via and metal 2
tmc::Rule via_size                 0.150  via.1a
tmc::Rule via_space                0.170  via.2
tmc::Rule m1_over_via              0.055  via.4a
tmc::Rule m1_over_via_one          0.085  via.5a
tmc::Rule m2_width                 0.140  m2.1
tmc::Rule m2_space                 0.140  m2.2
tmc::Rule m2_over_via              0.055  m2.4
tmc::Rule m2_over_via_one          0.085  m2.5
tmc::Rule m2_area                  0.0676 m2.6

# Via2 and metal 3
tmc::Rule via2_size                0.200  via2.1a
tmc::Rule via2_space               0.200  via2.2
tmc::Rule m2_over_via2             0.040  via2.4
tmc::Rule m2_over_via2_one         0.085  via2.5
tmc::Rule m3_width                 0.300  m3.1
tmc::Rule m3_space                 0.300  m3.2
tmc::Rule m3_over_via2             0.065  m3.4
tmc::Rule m3_area                  0.240  m3.6

# Via3 and metal 4
tmc::Rule via3_size                0.200  via3.1
tmc::Rule via3_space               0.200  via3.2
tmc::Rule m3_over_via3             0.060  via3.4
tmc::Rule m3_over_via3_one         0.090  via3.5
tmc::Rule m4_width                 0.300  m4.1
tmc::Rule m4_space                 0.300  m4.2
tmc::Rule m4_over_via3             0.065  m4.3
tmc::Rule m4_area                  0.240  m4.4a

# Spaces that the caller keeps between placed cells
tmc::Rule ndiff_nwell_space        0.340  difftap.9
tmc::Rule nwell_space              1.270  nwell.2a

# Record one library limit with a note on what it bounds
proc tmc::Limit {key value note} {
    variable limits
    dict set limits $key [list $value $note]
}

# Library limits, not kit rules. They keep a mistyped size from reaching Magic,
# which crashes or misplaces cells on coordinates near its integer range.
tmc::Limit max_width       100    "finger width in um"
tmc::Limit max_length      20     "gate length in um"
tmc::Limit max_gates       500    "gates in one row"
tmc::Limit max_rows        100    "rows of units in one unit array"
tmc::Limit max_side        1000   "side of a ring or via stack box in um"
tmc::Limit max_coordinate  100000 "distance of any coordinate from the origin in um"

# Return a rule value in micrometres
proc tmc::rule {key} {
    variable rules
    if {![dict exists $rules $key]} {
        error "tmc: no rule named $key"
    }
    return [lindex [dict get $rules $key] 0]
}

# Return the kit rule name behind a key
proc tmc::rule_name {key} {
    variable rules
    return [lindex [dict get $rules $key] 1]
}

# Return a library limit
proc tmc::limit {key} {
    variable limits
    if {![dict exists $limits $key]} {
        error "tmc: no limit named $key"
    }
    return [lindex [dict get $limits $key] 0]
}
