# hold static noise margin from two butterfly curves, by the rotated-axis method

namespace eval snm {
    namespace export read_sweep hold
}

# a wrdata file of a dc sweep with two vectors: sweep, right(sweep), sweep, left(sweep)
# right is qb of the cell whose q is swept, left is q of the cell whose qb is swept
proc snm::read_sweep {path} {
    set file [open $path r]
    set text [read $file]
    close $file

    set right {}
    set left {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "$path:$line_number: expected 4 columns, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]} {
                error "$path:$line_number: not a number: $field"
            }
        }
        lassign $fields sweep_a qb sweep_b q
        if {$sweep_a != $sweep_b} {
            error "$path:$line_number: the two sweeps disagree"
        }
        lappend right [list $sweep_a $qb]
        lappend left [list $q $sweep_b]
    }
    if {[llength $right] < 20} {
        error "$path: only [llength $right] points"
    }
    return [list $right $left]
}

# points in the (q, qb) plane, turned 45 degrees: u along the diagonal q - qb
proc snm::rotate {curve} {
    set rotated {}
    set root2 [expr {sqrt(2.0)}]
    foreach point $curve {
        lassign $point x y
        lappend rotated [list [expr {($x - $y) / $root2}] [expr {($x + $y) / $root2}]]
    }
    set rotated [lsort -real -index 0 $rotated]
    set last {}
    foreach point $rotated {
        if {$last ne "" && [lindex $point 0] == [lindex $last 0]} {
            error "curve is not monotonic: two points at u = [lindex $point 0]"
        }
        set last $point
    }
    return $rotated
}

proc snm::interpolate {curve u} {
    set count [llength $curve]
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $curve $middle 0] <= $u} {set low $middle} else {set high $middle}
    }
    lassign [lindex $curve $low] u0 v0
    lassign [lindex $curve $high] u1 v1
    return [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
}

# input and output of each curve must span 0 to vdd, so that both stable points are on it
proc snm::check_span {curve vdd name} {
    set tolerance [expr {0.02 * $vdd}]
    foreach index {0 1} axis {q qb} {
        set values [lmap point $curve {lindex $point $index}]
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        if {$low > $tolerance || $high < $vdd - $tolerance} {
            error "$name covers $axis from $low to $high V, not 0 to $vdd V"
        }
    }
}

# returns a dict: snm and both lobes, in volts; a lobe that is missing is 0
proc snm::hold {right left vdd {steps 2000}} {
    check_span $right $vdd "first curve"
    check_span $left $vdd "second curve"
    set a [rotate $right]
    set b [rotate $left]

    set u_low [expr {max([lindex $a 0 0], [lindex $b 0 0])}]
    set u_high [expr {min([lindex $a end 0], [lindex $b end 0])}]
    if {$u_high <= $u_low} {
        error "the curves share no diagonal"
    }

    set upper 0.0
    set lower 0.0
    for {set i 0} {$i <= $steps} {incr i} {
        set u [expr {$u_low + ($u_high - $u_low) * $i / double($steps)}]
        set gap [expr {[interpolate $a $u] - [interpolate $b $u]}]
        if {$gap > $upper} {set upper $gap}
        if {-$gap > $lower} {set lower [expr {-$gap}]}
    }

    # a diagonal separation d holds a square of side d / root 2
    set root2 [expr {sqrt(2.0)}]
    set upper [expr {$upper / $root2}]
    set lower [expr {$lower / $root2}]
    return [dict create snm [expr {min($upper, $lower)}] upper $upper lower $lower]
}
