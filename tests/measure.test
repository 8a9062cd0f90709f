# Tests of the waveform measurements in benches/measure.tcl

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
namespace import measure::*
set cases [file join $root tests cases]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

# Square wave 0/1, period 2 us, 50 % duty, sampled at its corners
proc square {stop} {
    set ts {}
    set ys {}
    set steps [expr {int(round($stop / 1e-6))}]
    for {set n 0} {$n <= $steps} {incr n} {
        set t [expr {$n * 1e-6}]
        set level [expr {$n % 2}]
        lappend ts $t $t
        lappend ys [expr {1 - $level}] $level
    }
    return [list [lrange $ts 1 end] [lrange $ys 1 end]]
}

# Tables

test table-good {columns are read by name} -body {
    set data [read_table [file join $cases table_good.dat]]
    list [column $data vout] [llength [column $data time]]
} -result {{0.80 0.82 0.78 0.80} 4}

test table-garbled {a number with a stray letter fails} -body {
    read_table [file join $cases table_garbled.dat]
} -returnCodes error -match glob -result {*is not a number}

test table-ragged {a short row fails} -body {
    read_table [file join $cases table_ragged.dat]
} -returnCodes error -match glob -result {*has 1 values for 2 names}

test table-empty {a header alone fails} -body {
    read_table [file join $cases table_empty.dat]
} -returnCodes error -match glob -result {*holds no waveform}

test table-missing {a missing file fails} -body {
    read_table [file join $cases no_such_table.dat]
} -returnCodes error -match glob -result {no data file*}

test column-missing {a missing vector fails} -body {
    column [read_table [file join $cases table_good.dat]] iout
} -returnCodes error -match glob -result {no vector iout*}

# Averages

test average-ramp {the mean of a ramp is half its end} -body {
    near [average {0 10} {0 10} 0 10] 5.0
} -result 1

test average-window-square {each 10 us window of a square wave averages one half} -body {
    lassign [square 40e-6] ts ys
    lmap value [window_averages $ts $ys 0 40e-6 10e-6] {near $value 0.5 1e-6}
} -result {1 1 1 1}

test average-partial-window {only whole windows count} -body {
    llength [window_averages {0 25e-6} {1 1} 0 25e-6 10e-6]
} -result 2

test average-outside {a window beyond the data fails} -body {
    average {0 1} {0 1} 0 2
} -returnCodes error -match glob -result {*lies outside*}

test integral-interpolated {window ends between samples are interpolated} -body {
    near [integral {0 1 2} {0 1 2} 0.5 1.5] 1.0
} -result 1

# Extremes, in both orders

test extremes-low-first {low before high} -body {
    extremes {0 1 2 3} {0.8 0.70 0.90 0.8} 0 3
} -result {0.70 0.90}

test extremes-high-first {high before low} -body {
    extremes {0 1 2 3} {0.8 0.90 0.70 0.8} 0 3
} -result {0.70 0.90}

test extremes-window {samples outside the window are ignored} -body {
    extremes {0 1 2 3} {0.1 0.8 0.85 2.0} 1 2
} -result {0.8 0.85}

# Crossings

test crossings-direction {rising and falling are told apart} -body {
    set ts {0 1 2 3 4}
    set ys {0 1 0 1 0}
    list [crossings $ts $ys 0.5 1] [crossings $ts $ys 0.5 -1]
} -result {{0.5 2.5} {1.5 3.5}}

test settled-last-rise {settling counts from the last rise through the level} -body {
    settled_above {0 1 2 3 4 5} {0 0.8 0.7 0.8 0.8 0.8} 0.76
} -result 2.6

test settled-never {an output that ends below the level has not settled} -body {
    settled_above {0 1 2} {0 0.8 0.7} 0.76
} -result {}

test peak-after-rise {the peak counts only after the first rise through the level} -body {
    peak_after_rise {0 1 2 3 4 5} {0.9 0.5 0.8 0.86 0.79 0.81} 0.76
} -result 0.86

test peak-before-rise {a higher value before the rise is not the peak} -body {
    peak_after_rise {0 1 2 3 4} {0.95 0.1 0.77 0.84 0.8} 0.76
} -result 0.84

test peak-never-rises {an output that never reaches the level fails} -body {
    peak_after_rise {0 1 2} {0 0.5 0.7} 0.76
} -returnCodes error -match glob -result {never rises*}

test peak-once-above-dip {after a dip the peak counts from the return through the level} -body {
    peak_once_above {0 1 2 3 4 5 6} {0.90 0.85 0.50 0.70 0.80 0.87 0.82} 1.5 0.76
} -result 0.87

test peak-once-above-already {an output already above the level counts from the start time} -body {
    peak_once_above {0 1 2 3 4} {0.95 0.78 0.84 0.81 0.80} 1 0.76
} -result 0.84

test peak-once-above-late-higher {a higher value after an earlier one is the peak, in either order} -body {
    list [peak_once_above {0 1 2 3} {0.5 0.80 0.86 0.82} 0 0.76] \
         [peak_once_above {0 1 2 3} {0.5 0.86 0.80 0.82} 0 0.76]
} -result {0.86 0.86}

test peak-once-above-never {an output that stays below the level after the start time fails} -body {
    peak_once_above {0 1 2 3} {0.9 0.5 0.6 0.7} 1 0.76
} -returnCodes error -match glob -result {never reaches*}

# Overshoot

test overshoot-up {a rising step with 20 % overshoot} -body {
    set ts {0 1 2 3 4 5 6}
    set ys {1 1 2.2 1.9 2.0 2.0 2.0}
    near [overshoot $ts $ys 1 4] 20.0 1e-9
} -result 1

test overshoot-down {a falling step with 20 % overshoot} -body {
    set ts {0 1 2 3 4 5 6}
    set ys {2 2 0.8 1.1 1.0 1.0 1.0}
    near [overshoot $ts $ys 1 4] 20.0 1e-9
} -result 1

test overshoot-none {a monotonic step has none} -body {
    overshoot {0 1 2 3 4} {1 1 1.5 2.0 2.0} 1 3
} -result 0.0

test overshoot-still {a response that does not move fails} -body {
    overshoot {0 1 2 3} {1 1 1 1} 1 2
} -returnCodes error -match glob -result {*does not move*}

# Phase margin of known loop gains

proc loop_gain {gain poles} {
    set fs {}
    set res {}
    set ims {}
    for {set exponent 0.0} {$exponent <= 7.0} {set exponent [expr {$exponent + 0.01}]} {
        set f [expr {pow(10, $exponent)}]
        set re $gain
        set im 0.0
        foreach pole $poles {
            # multiply by 1 / (1 + j f / pole)
            set denominator [expr {1.0 + ($f / $pole) ** 2}]
            set a [expr {1.0 / $denominator}]
            set b [expr {-($f / $pole) / $denominator}]
            set next_re [expr {$re * $a - $im * $b}]
            set im [expr {$re * $b + $im * $a}]
            set re $next_re
        }
        lappend fs $f
        lappend res $re
        lappend ims $im
    }
    return [list $fs $res $ims]
}

test pm-one-pole {a single pole gives 90 degrees at gain times pole} -body {
    lassign [loop_gain 1000.0 {10.0}] fs res ims
    lassign [phase_margin $fs $res $ims] margin crossover
    list [near $margin 90.06 2e-3] [near $crossover 9999.5 2e-3]
} -result {1 1}

test pm-two-poles {two poles: pole at the crossover gives about 52 degrees} -body {
    # A0 = 1000, p1 = 10 Hz, p2 = 10 kHz: crossover near 7.86 kHz, margin 51.8 degrees
    lassign [loop_gain 1000.0 {10.0 1e4}] fs res ims
    lassign [phase_margin $fs $res $ims] margin crossover
    list [near $margin 51.83 5e-3] [near $crossover 7862 5e-3]
} -result {1 1}

test pm-sign {a loop gain given with the wrong sign is not mistaken for the right one} -body {
    lassign [loop_gain 1000.0 {10.0 1e4}] fs res ims
    lassign [phase_margin $fs [lmap x $res {expr {-$x}}] [lmap x $ims {expr {-$x}}]] margin crossover
    expr {abs($margin - 51.83) > 90}
} -result 1

test pm-right-half-plane {a slow right-half-plane pole: the margin is taken from -180, not from the DC phase} -body {
    # -1000 / ((1 - j f / 1) (1 + j f / 10 kHz)): DC phase -180, stable closed loop
    set fs {}
    set res {}
    set ims {}
    for {set exponent -2.0} {$exponent <= 7.0} {set exponent [expr {$exponent + 0.01}]} {
        set f [expr {pow(10, $exponent)}]
        set a [expr {$f / 1.0}]
        set b [expr {$f / 1e4}]
        # (1 - j a)(1 + j b) = (1 + a b) + j (b - a)
        set dr [expr {1.0 + $a * $b}]
        set di [expr {$b - $a}]
        set magnitude [expr {$dr * $dr + $di * $di}]
        lappend fs $f
        lappend res [expr {-1000.0 * $dr / $magnitude}]
        lappend ims [expr {1000.0 * $di / $magnitude}]
    }
    lassign [phase_margin $fs $res $ims] margin crossover
    # crossover near 995 Hz, phase there 180 + 89.94 - 5.68 degrees, so the margin is 84.3 degrees
    list [expr {abs($margin - 84.3) < 0.2}] [expr {abs($crossover - 995.0) < 5.0}]
} -result {1 1}

test pm-no-gain {a loop gain below one everywhere fails} -body {
    lassign [loop_gain 0.5 {10.0}] fs res ims
    phase_margin $fs $res $ims
} -returnCodes error -match glob -result {*below one*}

# Trip points of a hysteretic output

test trip-order {rising and falling trips come back in that order} -body {
    set ts {0 1 2 3 4 5 6 7 8}
    set inputs {0.35 0.40 0.42 0.44 0.45 0.43 0.39 0.37 0.35}
    set outputs {0 0 0 1 1 1 1 0 0}
    lassign [trip_points $ts $inputs $outputs 0.5] rise fall
    list [near $rise 0.43] [near $fall 0.38]
} -result {1 1}

test trip-one-way {an output that switches one way only fails} -body {
    trip_points {0 1 2} {0.3 0.4 0.5} {0 0 1} 0.5
} -returnCodes error -match glob -result {*does not switch both ways}

test report-nan {a figure that is not a number fails} -body {
    report vout_avg nan
} -returnCodes error -match glob -result {*is not a number*}

cleanupTests
