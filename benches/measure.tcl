# Waveform measurements on tables written by ngspice's wrdata

namespace eval measure {
    namespace export *
}

# Table with a header line of vector names, one row per time point
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "no data file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "$path holds no waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path line $row has [llength $values] values for [llength $names] names"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no vector $name among [dict keys $table]"
    }
    return [dict get $table $name]
}

# Linear interpolation of y at x, for x inside the samples
proc measure::value_at {xs ys x} {
    set first [lindex $xs 0]
    set last [lindex $xs end]
    # window ends built from sums of steps may miss the last sample by rounding
    set slack [expr {1e-9 * ($last - $first)}]
    if {$x < $first - $slack || $x > $last + $slack} {
        error "$x lies outside $first to $last"
    }
    set x [expr {min(max($x, $first), $last)}]
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    if {$x1 == $x0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Samples between two times, with the ends interpolated
proc measure::slice {ts ys from to} {
    if {$to <= $from} {
        error "empty window $from to $to"
    }
    set times [list $from]
    set values [list [value_at $ts $ys $from]]
    foreach t $ts y $ys {
        if {$t > $from && $t < $to} {
            lappend times $t
            lappend values $y
        }
    }
    lappend times $to
    lappend values [value_at $ts $ys $to]
    return [list $times $values]
}

# Trapezoidal integral of y over time
proc measure::integral {ts ys from to} {
    lassign [slice $ts $ys $from $to] times values
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            y0 [lrange $values 0 end-1] y1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($y0 + $y1) * ($t1 - $t0)}]
    }
    return $sum
}

proc measure::average {ts ys from to} {
    return [expr {[integral $ts $ys $from $to] / ($to - $from)}]
}

# Averages over consecutive windows of one width, whole windows only
proc measure::window_averages {ts ys from to width} {
    set count [expr {int(($to - $from) / $width + 1e-9)}]
    if {$count < 1} {
        error "no whole window of $width between $from and $to"
    }
    set averages {}
    for {set n 0} {$n < $count} {incr n} {
        set start [expr {$from + $n * $width}]
        lappend averages [average $ts $ys $start [expr {$start + $width}]]
    }
    return $averages
}

proc measure::extremes {ts ys from to} {
    lassign [slice $ts $ys $from $to] times values
    set values [lsort -real $values]
    return [list [lindex $values 0] [lindex $values end]]
}

# Times at which y crosses level, rising (1) or falling (-1)
proc measure::crossings {ts ys level direction} {
    set found {}
    foreach t0 [lrange $ts 0 end-1] t1 [lrange $ts 1 end] \
            y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        set rising [expr {$y0 < $level && $y1 >= $level}]
        set falling [expr {$y0 > $level && $y1 <= $level}]
        if {($direction > 0 && $rising) || ($direction < 0 && $falling)} {
            lappend found [expr {$t0 + ($level - $y0) * ($t1 - $t0) / ($y1 - $y0)}]
        }
    }
    return $found
}

# Time after which y stays above level to the end; empty if it ends below
proc measure::settled_above {ts ys level} {
    if {[lindex $ys end] < $level} {
        return {}
    }
    set rises [crossings $ts $ys $level 1]
    if {[llength $rises] == 0} {
        return [lindex $ts 0]
    }
    return [lindex $rises end]
}

# Highest y after it first rises through level
proc measure::peak_after_rise {ts ys level} {
    set rises [crossings $ts $ys $level 1]
    if {[llength $rises] == 0} {
        error "never rises through $level"
    }
    set from [lindex $rises 0]
    if {$from >= [lindex $ts end]} {
        error "rises through $level only at the last sample"
    }
    return [lindex [extremes $ts $ys $from [lindex $ts end]] 1]
}

# Highest y from the first time at or after from at which y is at or above level
proc measure::peak_once_above {ts ys from level} {
    set start {}
    if {[value_at $ts $ys $from] >= $level} {
        set start $from
    } else {
        foreach rise [crossings $ts $ys $level 1] {
            if {$rise > $from} {
                set start $rise
                break
            }
        }
    }
    if {$start eq {} || $start >= [lindex $ts end]} {
        error "never reaches $level after $from"
    }
    return [lindex [extremes $ts $ys $start [lindex $ts end]] 1]
}

# Overshoot of a step response in percent of the step, either direction
proc measure::overshoot {ts ys step_time settle_from} {
    set initial [value_at $ts $ys $step_time]
    set final [average $ts $ys $settle_from [lindex $ts end]]
    set step [expr {$final - $initial}]
    if {abs($step) < 1e-6 * (abs($final) + 1e-3)} {
        error "the response does not move, so it has no overshoot"
    }
    lassign [extremes $ts $ys $step_time [lindex $ts end]] low high
    if {$step > 0} {
        set beyond [expr {$high - $final}]
    } else {
        set beyond [expr {$final - $low}]
    }
    return [expr {100.0 * max(0.0, $beyond) / abs($step)}]
}

# Phase margin from a loop gain given as real and imaginary parts. The loop
# gain is the negative of return over injection; the margin is 180 degrees
# plus its phase at the first fall through unity, with that phase taken in
# (-360, 0]. A loop whose broken form has a slow right-half-plane pole starts
# near -180 degrees at DC, so the DC phase is no reference.
proc measure::phase_margin {frequencies reals imaginaries} {
    set pi [expr {acos(-1)}]
    set previous {}
    set unwrapped {}
    set offset 0.0
    foreach re $reals im $imaginaries {
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne {}} {
            while {$phase + $offset - $previous > 180.0} { set offset [expr {$offset - 360.0}] }
            while {$phase + $offset - $previous < -180.0} { set offset [expr {$offset + 360.0}] }
        }
        set previous [expr {$phase + $offset}]
        lappend unwrapped $previous
    }
    set gains {}
    foreach re $reals im $imaginaries {
        lappend gains [expr {20.0 * log10(hypot($re, $im))}]
    }
    if {[lindex $gains 0] <= 0} {
        error "the loop gain is below one at the lowest frequency"
    }
    set logs {}
    foreach f $frequencies {
        lappend logs [expr {log10($f)}]
    }
    set cross [crossings $logs $gains 0.0 -1]
    if {[llength $cross] == 0} {
        error "the loop gain never falls through one"
    }
    set at [lindex $cross 0]
    set phase [value_at $logs $unwrapped $at]
    set phase [expr {$phase - 360.0 * ceil($phase / 360.0)}]
    return [list [expr {180.0 + $phase}] [expr {pow(10, $at)}]]
}

# Inputs at which a logic output switches, on a slow sweep of the input
proc measure::trip_points {ts inputs outputs half} {
    set rise [crossings $ts $outputs $half 1]
    set fall [crossings $ts $outputs $half -1]
    if {[llength $rise] == 0 || [llength $fall] == 0} {
        error "the output does not switch both ways"
    }
    return [list [value_at $ts $inputs [lindex $rise 0]] [value_at $ts $inputs [lindex $fall 0]]]
}

proc measure::report {name value} {
    if {![string is double -strict $value] || $value != $value} {
        error "$name is not a number: $value"
    }
    puts [format "%s = %.6g" $name $value]
}
