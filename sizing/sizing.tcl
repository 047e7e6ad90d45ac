# Pelgrom sizing of matched pairs

source [file join [file dirname [info script]] kit.tcl]

# Sigma target from the offset row
# The row judges |mean| + 3 sigma of a sample of n runs. The systematic part
# is taken off first, and the sigma is then held one standard error of an
# n-run estimate of sigma, 1 / sqrt(2 (n - 1)), below the row.
proc sizing::target_sigma {limit_mv systematic_mv samples} {
    foreach value [list $limit_mv $systematic_mv $samples] {
        if {![string is double -strict $value]} {
            error "not a number: '$value'"
        }
    }
    if {$samples < 2 || $samples != int($samples)} {
        error "a sigma needs two samples or more, not $samples"
    }
    if {$systematic_mv < 0 || $systematic_mv >= $limit_mv} {
        error "systematic budget $systematic_mv mV leaves nothing of the $limit_mv mV row"
    }
    set margin [expr {1.0 + 1.0 / sqrt(2.0 * ($samples - 1))}]
    return [expr {($limit_mv - $systematic_mv) / (3.0 * $margin)}]
}

# Check a group table: name {gain G coefficient K}
proc sizing::check_groups {groups} {
    if {[dict size $groups] == 0} {
        error "no pairs to size"
    }
    dict for {name group} $groups {
        foreach key {gain coefficient} {
            if {![dict exists $group $key] || ![string is double -strict [dict get $group $key]]} {
                error "pair $name has no number for $key"
            }
        }
        if {[dict get $group gain] < 0 || [dict get $group coefficient] <= 0} {
            error "pair $name has gain [dict get $group gain] and coefficient [dict get $group coefficient]"
        }
    }
}

# Input-referred sigma in mV of pairs of the given per-device gate areas (um2)
proc sizing::predict {groups areas} {
    sizing::check_groups $groups
    set sum 0.0
    dict for {name group} $groups {
        if {![dict exists $areas $name] || ![string is double -strict [dict get $areas $name]]
                || [dict get $areas $name] <= 0} {
            error "no gate area for pair $name"
        }
        set sigma [expr {[dict get $group gain] * sqrt(2.0) * [dict get $group coefficient]
            / sqrt([dict get $areas $name])}]
        set sum [expr {$sum + $sigma * $sigma}]
    }
    return [expr {sqrt($sum)}]
}

# Fail when the areas give more sigma than the target
proc sizing::check_area {groups areas target_mv {fixed_mv 0.0}} {
    set sigma [expr {hypot([sizing::predict $groups $areas], $fixed_mv)}]
    if {$sigma > $target_mv} {
        error [format "these areas give %.3f mV, over the %.3f mV target" $sigma $target_mv]
    }
    return $sigma
}

# Pair whose share of the sigma at equal area is the largest
proc sizing::dominant {groups} {
    sizing::check_groups $groups
    set best ""
    set weight -1.0
    dict for {name group} $groups {
        set share [expr {[dict get $group gain] * [dict get $group coefficient]}]
        if {$share > $weight} {
            set best $name
            set weight $share
        }
    }
    return $best
}

# Split the gate area among the pairs to meet the sigma target with the least total
# With sigma^2 = sum of 2 (g_i k_i)^2 / A_i, the least sum of A_i at a given
# sigma has A_i in proportion to g_i k_i (a Lagrange multiplier), so
# A_i = sqrt(2) g_i k_i S / s^2 with S the sum of sqrt(2) g_j k_j and s^2 the
# target less the fixed devices' share. A pair with no gain gets no area.
proc sizing::share_area {groups target_mv {fixed_mv 0.0}} {
    sizing::check_groups $groups
    set room [expr {$target_mv * $target_mv - $fixed_mv * $fixed_mv}]
    if {$room <= 0} {
        error [format "the devices that are not sized give %.3f mV, which leaves nothing of the %.3f mV target" \
            $fixed_mv $target_mv]
    }
    set total 0.0
    dict for {name group} $groups {
        set total [expr {$total + sqrt(2.0) * [dict get $group gain] * [dict get $group coefficient]}]
    }
    set areas {}
    dict for {name group} $groups {
        set weight [expr {sqrt(2.0) * [dict get $group gain] * [dict get $group coefficient]}]
        dict set areas $name [expr {$weight * $total / $room}]
    }
    return $areas
}

# Finger width for a per-device area, on the grid and at least the minimum
proc sizing::width {area fingers length minimum {grid 0.005}} {
    if {$fingers < 1 || $length <= 0} {
        error "bad fingers $fingers or length $length"
    }
    set steps [expr {int(ceil($area / ($fingers * $length) / $grid - 1e-9))}]
    set width [expr {max($steps * $grid, $minimum)}]
    return [format %.3f $width]
}
