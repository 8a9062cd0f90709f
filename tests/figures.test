# Tests of each bench's figures on tables with known answers

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches figures.tcl]
set folder [makeDirectory figures_cases]

proc write_table {name columns rows} {
    global folder
    set channel [open [file join $folder $name.dat] w]
    puts $channel [join $columns " "]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc figures {bench} {
    global script folder
    set output [exec [info nameofexecutable] $script $bench $folder]
    set found {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict lappend found $name $value
        }
    }
    return $found
}

proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

test eff-half {half the input power reaches the load: 50 %} -body {
    set rows {}
    for {set n 0} {$n <= 100} {incr n} {
        set t [expr {$n * 1e-6}]
        set phase [expr {($n / 5) % 2 ? 1.4 : 0.0}]
        lappend rows [list $t 0.8 5e-6 16e-6 8e-6 $phase 1.4]
    }
    write_table eff {time vout iin pin pout phase vring} $rows
    set found [figures eff]
    list [near [dict get $found efficiency_pct] 50.0] [near [dict get $found iin_ua] 5.0]
} -result {1 1}

test reg-windows {one average per whole 10 us window after 40 us, then low and high} -body {
    set rows {}
    for {set n 0} {$n <= 100} {incr n} {
        set t [expr {$n * 1e-6}]
        set vout [expr {$n == 70 ? 0.75 : ($n == 50 ? 0.86 : 0.80)}]
        lappend rows [list $t $vout]
    }
    write_table reg {time vout} $rows
    set found [figures reg]
    list [llength [dict get $found vout_avg]] [dict get $found vout_peak]
} -result {6 {0.75 0.86}}

test load-step-both-sides {lowest and highest output after the step at 60 us, not before it} -body {
    write_table load_step {time vout} {{0 0.70} {50e-6 0.90} {60e-6 0.80} {70e-6 0.74} {80e-6 0.86} {130e-6 0.80}}
    set found [figures load_step]
    list [dict get $found vout_low] [dict get $found vout_high]
} -result {0.74 0.86}

test startup-settle {settling time is the last rise through 0.76 V} -body {
    write_table startup {time vout} {{0 0} {20e-6 0.5} {40e-6 0.78} {50e-6 0.74} {60e-6 0.80} {150e-6 0.80}}
    set time [dict get [figures startup] t_settle_us]
    near $time 53.3333 1e-5
} -result 1

test startup-never {an output that never settles fails the bench} -body {
    write_table startup {time vout} {{0 0} {20e-6 0.5} {150e-6 0.7}}
    figures startup
} -returnCodes error -match glob -result {*never settles*}

test det-trips {detector trips, rising and falling, of each output} -body {
    # vin rises 1.3 to 3.3 V over 2 ms and falls back; in_ok switches at 1.70 and 1.60 V,
    # in_hi at 3.00 and 2.80 V
    set rows {}
    set ok 0
    set hi 0
    for {set n 0} {$n <= 4000} {incr n} {
        set t [expr {$n * 1e-6}]
        set vin [expr {$n <= 2000 ? 1.3 + $n * 1e-3 : 3.3 - ($n - 2000) * 1e-3}]
        if {$n <= 2000} {
            if {$vin >= 1.70} { set ok 1 }
            if {$vin >= 3.00} { set hi 1 }
        } else {
            if {$vin <= 1.60} { set ok 0 }
            if {$vin <= 2.80} { set hi 0 }
        }
        lappend rows [list $t $vin $ok $hi]
    }
    write_table det {time vin ok hi} $rows
    # the fast ramp switches about 48 mV late on the way up and 28 mV late on the way down
    set rows {}
    set hi 0
    for {set n 0} {$n <= 400} {incr n} {
        set t [expr {$n * 1e-6}]
        set vin [expr {$n <= 200 ? 2.4 + $n * 5e-3 : 3.4 - ($n - 200) * 5e-3}]
        if {$n <= 200 && $vin >= 3.05} { set hi 1 }
        if {$n > 200 && $vin <= 2.77} { set hi 0 }
        lappend rows [list $t $vin $hi]
    }
    write_table det_fast {time vin hi} $rows
    set found [figures det]
    lmap {name value} {on_rise_v 1.70 on_fall_v 1.60 hi_rise_v 3.00 hi_fall_v 2.80 hi_lag_mv 48} {
        expr {abs([dict get $found $name] - $value) < 0.004 * $value}
    }
} -result {1 1 1 1 1}

test det-lag-falling-worse {the lag is the worse of the two directions, here falling} -body {
    set rows {}
    set hi 0
    for {set n 0} {$n <= 400} {incr n} {
        set t [expr {$n * 1e-6}]
        set vin [expr {$n <= 200 ? 2.4 + $n * 5e-3 : 3.4 - ($n - 200) * 5e-3}]
        if {$n <= 200 && $vin >= 3.02} { set hi 1 }
        if {$n > 200 && $vin <= 2.72} { set hi 0 }
        lappend rows [list $t $vin $hi]
    }
    write_table det_fast {time vin hi} $rows
    set lag [dict get [figures det] hi_lag_mv]
    expr {abs($lag - 78) < 1}
} -result 1

test osc-third-edge {the third full-swing edge among the three phases} -body {
    # run rises at 5 us; edges at 7 (ph0 up), 9 (ph1 down), 11 (ph2 up) and 13 us
    set rows {}
    for {set n 0} {$n <= 200} {incr n} {
        set t [expr {$n * 0.1e-6}]
        set run [expr {$t >= 5e-6 ? 1.0 : 0.0}]
        set ph0 [expr {$t >= 7e-6 ? 1.4 : 0.0}]
        set ph1 [expr {$t >= 9e-6 ? 0.0 : 1.4}]
        set ph2 [expr {$t >= 11e-6 ? 1.4 : 0.0}]
        if {$t >= 13e-6} { set ph0 0.0 }
        lappend rows [list $t $run 1.4 $ph0 $ph1 $ph2]
    }
    write_table osc_start {time run vring ph0 ph1 ph2} $rows
    set time [dict get [figures osc_start] t_start_us]
    expr {abs($time - 6.0) < 0.15}
} -result 1

test offsets-signs {offsets keep their sign} -body {
    write_table offsets {time vref ctl lin} {{0 0.4 0.5 0.3} {100e-6 0.4 0.403 0.398} {200e-6 0.4 0.403 0.398}}
    set found [figures offsets]
    list [near [dict get $found freq_mv] 3.0 1e-3] [near [dict get $found lin_mv] -2.0 1e-3]
} -result {1 1}

test startup-offsets-end {flag and pass current of the last 50 us, not of the start-up before it} -body {
    write_table startup_offsets {time flag pass} {{0 0 0} {100e-6 3.3 4e-6} {149e-6 3.3 4e-6} {150e-6 0.2 2e-7} {200e-6 0.1 2e-7}}
    set found [figures startup_offsets]
    list [dict get $found flag_v] [near [dict get $found pass_ua] 0.2 1e-3]
} -result {0.2 1}

test startup-offsets-garbled {a garbled table fails the bench} -body {
    set channel [open [file join $folder startup_offsets.dat] w]
    puts $channel "time flag pass"
    puts $channel "0 low 1e-7"
    puts $channel "200e-6 0.1 2e-7"
    close $channel
    figures startup_offsets
} -returnCodes error -match glob -result {*is not a number*}

test missing-table {a missing table fails the bench} -body {
    file delete [file join $folder quiescent.dat]
    figures quiescent
} -returnCodes error -match glob -result {*no data file*}

test unknown-bench {an unknown bench fails} -body {
    figures nosuchbench
} -returnCodes error -match glob -result {*no figures for bench*}

removeDirectory figures_cases
cleanupTests
