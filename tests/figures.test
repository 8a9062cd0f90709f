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

# A steady reg table over 70 us: 0.8 V out at 10 uA from 5 uA at 3.2 V, the
# ring's phase toggling every 5 us, flag and pass current low, ratio held.
# Each argument overrides one column by a command of the sample index.
proc reg_table {args} {
    set columns {time vout iin pin pout phase vring flag pass ratio}
    set rows {}
    for {set n 0} {$n <= 70} {incr n} {
        set row [dict create time [expr {$n * 1e-6}] vout 0.8 iin 5e-6 pin 16e-6 pout 8e-6 \
            phase [expr {($n / 5) % 2 ? 1.4 : 0.0}] vring 1.4 flag 0.01 pass 1e-12 ratio 1.0]
        foreach {name command} $args {
            dict set row $name [apply [list n $command] $n]
        }
        lappend rows [lmap name $columns {dict get $row $name}]
    }
    write_table reg $columns $rows
}

test reg-windows {one average per whole 10 us window after 40 us, then low and high} -body {
    reg_table vout {expr {$n == 60 ? 0.75 : ($n == 50 ? 0.86 : 0.80)}}
    set found [figures reg]
    list [llength [dict get $found vout_avg]] [dict get $found vout_peak]
} -result {3 {0.75 0.86}}

test reg-settling-ignored {a peak before 40 us is part of the settling} -body {
    reg_table vout {expr {$n == 20 ? 0.95 : 0.80}}
    dict get [figures reg] vout_peak
} -result {0.8 0.8}

test reg-ripple-last-window {ripple counts only the last 10 us window} -body {
    reg_table vout {expr {$n == 45 ? 0.90 : ($n == 65 ? 0.81 : 0.80)}}
    set ripple [dict get [figures reg] ripple_mv]
    near $ripple 10.0 1e-6
} -result 1

test reg-efficiency-half {half the input power reaches the load: 50 %} -body {
    reg_table
    set found [figures reg]
    list [near [dict get $found efficiency_pct] 50.0] [near [dict get $found iin_ua] 5.0]
} -result {1 1}

test reg-efficiency-quarter {output power a quarter of the input: 25 %, not its inverse} -body {
    reg_table pout {expr {4e-6}}
    near [dict get [figures reg] efficiency_pct] 25.0
} -result 1

test reg-no-input {a run that draws no input energy fails the bench} -body {
    reg_table pin {expr {0.0}}
    figures reg
} -returnCodes error -match glob -result {*no input energy*}

test reg-normal-mode {highest flag after settling, pass current per window in uA} -body {
    reg_table flag {expr {$n == 55 ? 0.2 : ($n == 10 ? 3.0 : 0.01)}} pass {expr {$n >= 50 && $n < 60 ? 2e-6 : 0.0}}
    set found [figures reg]
    list [dict get $found flag_v] [lmap value [dict get $found pass_ua] {expr {round(10 * $value) / 10.0}}]
} -result {0.2 {0.1 1.9 0.0}}

test reg-ratio-held {a ratio latch that holds changes nothing} -body {
    reg_table
    dict get [figures reg] ratio_changes
} -result 0

test reg-ratio-flip {a false flip and the break that follows count as two changes} -body {
    reg_table ratio {expr {$n == 30 || $n == 31 ? 0.0 : 1.0}}
    dict get [figures reg] ratio_changes
} -result 2

test reg-missing-column {a table without the flag fails the bench} -body {
    write_table reg {time vout iin pin pout phase vring pass ratio} {{0 0.8 5e-6 16e-6 8e-6 0 1.4 0 1} {70e-6 0.8 5e-6 16e-6 8e-6 0 1.4 0 1}}
    figures reg
} -returnCodes error -match glob -result {*no vector flag*}

test load-step-both-sides {lowest and highest output after the step at 40 us, not before it} -body {
    write_table load_step {time vout} {{0 0.70} {30e-6 0.90} {40e-6 0.80} {50e-6 0.74} {60e-6 0.86} {110e-6 0.80}}
    set found [figures load_step]
    list [dict get $found vout_low] [dict get $found vout_high]
} -result {0.74 0.86}

test ramp-after-settling {lowest and highest output from the start of the ramp at 40 us} -body {
    write_table ramp {time vout} {{0 0.60} {39e-6 0.95} {40e-6 0.80} {80e-6 0.86} {120e-6 0.75} {160e-6 0.80}}
    dict get [figures ramp] vout_peak
} -result {0.75 0.86}

test held-lowest {lowest output after settling, not during it} -body {
    write_table held {time vout} {{0 0.50} {39e-6 0.60} {40e-6 0.80} {55e-6 0.76} {70e-6 0.79}}
    dict get [figures held] vout_min
} -result 0.76

test branch-powerup-peak {the peak counts once the output has passed 0.76 V} -body {
    write_table branch_powerup {time vout} {{0 0} {5e-6 0.3} {20e-6 0.78} {30e-6 0.83} {60e-6 0.79} {250e-6 0.77}}
    dict get [figures branch_powerup] vout_high
} -result 0.83

test freq-loop-overshoot {overshoot of the control after the step at 60 us, in percent of the step} -body {
    set rows {}
    for {set n 0} {$n <= 210} {incr n} {
        set t [expr {$n * 1e-6}]
        if {$n <= 60} {
            set ctl [expr {$n == 30 ? 0.5 : 0.30}]
        } elseif {$n < 70} {
            set ctl 0.36
        } else {
            set ctl 0.35
        }
        lappend rows [list $t $ctl]
    }
    write_table freq_loop {time ctl} $rows
    near [dict get [figures freq_loop] overshoot_pct] 20.0 1e-6
} -result 1

test startup-settle {settling time is the last rise through 0.76 V} -body {
    write_table startup {time vout} {{0 0} {20e-6 0.5} {40e-6 0.78} {50e-6 0.74} {60e-6 0.80} {150e-6 0.80}}
    set time [dict get [figures startup] t_settle_us]
    near $time 53.3333 1e-5
} -result 1

test startup-peak {the start-up peak counts once the output has passed 0.76 V} -body {
    write_table startup {time vout} {{0 0} {20e-6 0.5} {30e-6 0.78} {35e-6 0.91} {60e-6 0.80} {150e-6 0.80}}
    dict get [figures startup] vout_high
} -result 0.91

test brownout-return {the restart peak counts from the return of the input at 65 us, not from the steady state before} -body {
    write_table brownout {time vout} {{0 0.80} {20e-6 0.86} {40e-6 0.70} {60e-6 0.53} {70e-6 0.68} {72e-6 0.90} {80e-6 0.82} {130e-6 0.80}}
    dict get [figures brownout] vout_high
} -result 0.9

test brownout-no-return {an output that never comes back above 0.76 V fails the bench} -body {
    write_table brownout {time vout} {{0 0.80} {40e-6 0.70} {60e-6 0.53} {130e-6 0.60}}
    figures brownout
} -returnCodes error -match glob -result {*never reaches 0.76*}

test cold-reg-windows {twenty 10 us windows from 100 us, with the lowest and highest output after 100 us} -body {
    set rows {}
    for {set n 0} {$n <= 300} {incr n} {
        set vout [expr {$n < 100 ? ($n == 50 ? 0.95 : 0.60) : ($n == 150 ? 0.90 : ($n == 250 ? 0.74 : 0.80))}]
        lappend rows [list [expr {$n * 1e-6}] $vout]
    }
    write_table cold_reg {time vout} $rows
    set found [figures cold_reg]
    list [llength [dict get $found vout_avg]] [dict get $found vout_peak]
} -result {20 {0.74 0.9}}

test startup-dc-peak {the peak of the start from the operating point counts once the output has passed 0.76 V} -body {
    write_table startup_dc {time vout} {{0 0} {5e-6 0.3} {20e-6 0.5} {30e-6 0.78} {35e-6 0.89} {60e-6 0.80} {70e-6 0.80}}
    dict get [figures startup_dc] vout_high
} -result 0.89

test startup-dc-never {an output that never passes 0.76 V fails the bench} -body {
    write_table startup_dc {time vout} {{0 0} {20e-6 0.5} {70e-6 0.7}}
    figures startup_dc
} -returnCodes error -match glob -result {*never rises through 0.76*}

test low-range-windows {five 10 us windows from 40 us, one at 0.86 V, and the lowest and highest output after 40 us} -body {
    set rows {}
    for {set n 0} {$n <= 90} {incr n} {
        if {$n == 25} {
            set vout 0.95
        } elseif {$n >= 60 && $n <= 70} {
            set vout 0.86
        } elseif {$n == 75} {
            set vout 0.90
        } elseif {$n == 85} {
            set vout 0.74
        } else {
            set vout 0.80
        }
        lappend rows [list [expr {$n * 1e-6}] $vout]
    }
    write_table low_range {time vout} $rows
    set found [figures low_range]
    set averages [dict get $found vout_avg]
    list [llength $averages] [near [tcl::mathfunc::max {*}$averages] 0.86] [dict get $found vout_peak]
} -result {5 1 {0.74 0.9}}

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

test skip-trip-both-ways {the trip on the rising output and the release on the falling one, not swapped} -body {
    # after a power-up that toggles skip, vout rises 0.78 to 0.86 V from 40 to
    # 120 us and falls back; the comparator holds the ring above 0.822 V on the
    # way up and releases it below 0.812 V
    set rows {}
    set skip 1
    for {set n 0} {$n <= 200} {incr n} {
        set vout [expr {$n <= 40 ? 0.78 : ($n <= 120 ? 0.78 + ($n - 40) * 1e-3 : 0.86 - ($n - 120) * 1e-3)}]
        if {$n < 40} {
            set skip [expr {$n % 10 < 5 ? 0 : 1}]
        } else {
            if {$n <= 120 && $vout >= 0.822} { set skip 0 }
            if {$n > 120 && $vout <= 0.812} { set skip 1 }
        }
        lappend rows [list [expr {$n * 1e-6}] $vout $skip]
    }
    write_table skip_trip {time vout skip} $rows
    set found [figures skip_trip]
    list [expr {abs([dict get $found skip_trip_v] - 0.8215) < 6e-4}] [expr {abs([dict get $found skip_release_v] - 0.8125) < 6e-4}]
} -result {1 1}

test skip-trip-never {a comparator that never holds the ring fails the bench} -body {
    write_table skip_trip {time vout skip} {{0 0.70 0} {40e-6 0.78 1} {120e-6 0.86 1} {200e-6 0.78 1}}
    figures skip_trip
} -returnCodes error -match glob -result {*does not switch both ways*}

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
