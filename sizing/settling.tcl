package require Tcl 8.6
package provide coitile::sizing::settling 1.0

namespace eval coitile::sizing::settling {
    variable settle_factor 4.96
}

# Elmore constant of the column bus seen from the far pixel, after "Analog
# readout circuits for a filterless color CMOS image sensor", Appendix B.1,
# equations (B.1) and (B.2). The thesis prints the brace of (B.1) as closing
# before the C_Y and C_Z terms; here every term sits inside it, which is the
# Elmore sum of the ladder of Figure B.2.
proc coitile::sizing::settling::bus_tau {p} {
    dict with p {}
    foreach key {n r_seg c_x r_on c_eqa c_y c_z} {
        if {![info exists $key]} {error "bus model: no $key"}
        if {![string is double -strict [set $key]] || [set $key] < 0} {
            error "bus model: $key is '[set $key]', not a number of zero or more"
        }
    }
    if {![info exists r_pix]} {set r_pix 0.0}
    if {![info exists c_pix]} {set c_pix 0.0}
    set tau_pix [expr {($c_pix + $c_eqa + $n * $c_x + $c_y + $c_z) * $r_pix}]
    return [expr {$tau_pix
        + $n * $c_x * ($r_on + ($n - 1) * $r_seg / 2.0)
        + $r_on * $c_eqa
        + $c_y * ($r_on + $n * $r_seg)
        + $c_z * (2.0 * $r_on + $n * $r_seg)}]
}

proc coitile::sizing::settling::bus_time {p} {
    variable settle_factor
    return [expr {$settle_factor * [bus_tau $p]}]
}

# Slew, then linear settling to within band of the step. Slewing ends where
# the linear slope falls to the slew rate, at an error of slew x tau from the
# final value, so the linear part starts from there and not from the whole step.
proc coitile::sizing::settling::slew_linear_time {step slew tau {band 0.007}} {
    foreach {name value} [list step $step slew $slew tau $tau band $band] {
        if {![string is double -strict $value] || $value <= 0} {
            error "settling: $name is '$value', not a positive number"
        }
    }
    set error_left [expr {$band * $step}]
    set v_linear [expr {$slew * $tau}]
    if {$v_linear >= $step} {
        return [expr {$tau * log($step / $error_left)}]
    }
    if {$v_linear <= $error_left} {
        return [expr {($step - $error_left) / $slew}]
    }
    return [expr {($step - $v_linear) / $slew + $tau * log($v_linear / $error_left)}]
}

# The follower into its load, with gm of one pair device at half the tail
proc coitile::sizing::settling::buffer_time {i_tail c_load step gm_over_id} {
    if {$i_tail <= 0 || $gm_over_id <= 0} {error "buffer model: tail current and gm/ID must be positive"}
    set gm [expr {$gm_over_id * $i_tail / 2.0}]
    return [slew_linear_time $step [expr {$i_tail / $c_load}] [expr {$c_load / $gm}]]
}

# Input capacitance of the buffer, equation (D.11) of Appendix D
proc coitile::sizing::settling::input_cap {w l cox lov} {
    return [expr {$w * $cox * ($lov + 2.0 * $l / 15.0)}]
}

# Least tail current that settles the bus and the buffer within the budget.
# The buffer time goes as 1/I, because slew x tau = 2/(gm/ID) does not depend
# on the current.
proc coitile::sizing::settling::least_tail {budget t_bus c_load step gm_over_id} {
    set left [expr {$budget - $t_bus}]
    if {$left <= 0} {
        error "the bus alone takes [format %.3g $t_bus] s of the [format %.3g $budget] s budget"
    }
    return [expr {[buffer_time 1.0 $c_load $step $gm_over_id] / $left}]
}

# Settling of bus and buffer with a pair device of width w (m) on both nodes.
# Each device adds its input capacitance to the held node (the bus model's
# C_Z) and to the buffer output, which the feedback device's gate sits on.
proc coitile::sizing::settling::total_time {w bus i_tail c_load step gm_over_id l cox lov} {
    set c_in [input_cap $w $l $cox $lov]
    set p [dict replace $bus c_z [expr {[dict get $bus c_z] + $c_in}]]
    return [expr {[bus_time $p] + [buffer_time $i_tail [expr {$c_load + $c_in}] $step $gm_over_id]}]
}

# Largest pair gate area (one device, m2) that still settles within the budget
proc coitile::sizing::settling::largest_pair_area {budget bus i_tail c_load step gm_over_id l cox lov} {
    set args [list $bus $i_tail $c_load $step $gm_over_id $l $cox $lov]
    if {[total_time 0.0 {*}$args] > $budget} {
        error "nothing fits: the budget is missed with no pair at all"
    }
    set narrow 0.0
    set wide 1e-6
    while {[total_time $wide {*}$args] <= $budget} {
        set narrow $wide
        set wide [expr {$wide * 2}]
        if {$wide > 1.0} {error "pair area search ran away"}
    }
    for {set round 0} {$round < 60} {incr round} {
        set middle [expr {($narrow + $wide) / 2.0}]
        if {[total_time $middle {*}$args] <= $budget} {set narrow $middle} else {set wide $middle}
    }
    return [expr {$narrow * $l}]
}
