# Figures of each bench from the tables that its deck writes
# usage: tclsh benches/figures.tcl BENCH ?FOLDER?   (FOLDER defaults to $SIGNOFF_DIR)

source [file join [file dirname [info script]] measure.tcl]
namespace import measure::*

# Steady-state benches start from .ic; the first 40 us let the loops settle,
# and the rest of the run is measured
set settled 40e-6
set window 10e-6

proc table {name} {
    global folder
    return [read_table [file join $folder $name.dat]]
}

namespace eval figures {}

# Output averaged over each 10 us window, and its lowest and highest value
proc report_output {t vout from} {
    global window
    set end [lindex $t end]
    foreach average [window_averages $t $vout $from $end $window] {
        report vout_avg $average
    }
    lassign [extremes $t $vout $from $end] low high
    report vout_peak $low
    report vout_peak $high
}

proc figures::reg {} {
    global settled window
    set data [table reg]
    set t [column $data time]
    set end [lindex $t end]
    set vout [column $data vout]
    report_output $t $vout $settled
    lassign [extremes $t $vout [expr {$end - $window}] $end] low high
    report ripple_mv [expr {1e3 * ($high - $low)}]

    # whole ring periods where the ring runs, so that stored energy cancels
    set level [expr {0.5 * [lindex [column $data vring] end]}]
    set edges [lmap edge [crossings $t [column $data phase] $level 1] {
        expr {$edge >= $settled ? $edge : [continue]}
    }]
    if {[llength $edges] >= 3} {
        set from [lindex $edges 0]
        set to [lindex $edges end]
    } else {
        set from $settled
        set to $end
    }
    set energy_in [integral $t [column $data pin] $from $to]
    if {$energy_in <= 0} {
        error "no input energy between $from and $to"
    }
    report efficiency_pct [expr {100.0 * [integral $t [column $data pout] $from $to] / $energy_in}]
    report iin_ua [expr {1e6 * [average $t [column $data iin] $from $to]}]

    # normal mode: flag low, pass device idle
    lassign [extremes $t [column $data flag] $settled $end] low high
    report flag_v $high
    foreach average [window_averages $t [column $data pass] $settled $end $window] {
        report pass_ua [expr {1e6 * $average}]
    }

    # the ratio latch must hold at a constant input, from the first step on
    set ratio [column $data ratio]
    report ratio_changes [expr {[llength [crossings $t $ratio 0.5 1]] + [llength [crossings $t $ratio 0.5 -1]]}]
}

proc figures::quiescent {} {
    set data [table quiescent]
    set t [column $data time]
    report iin_ua [expr {1e6 * [average $t [column $data iin] 50e-6 [lindex $t end]]}]
}

# The input step starts at t = 0
proc figures::startup {} {
    set data [table startup]
    set t [column $data time]
    set time [settled_above $t [column $data vout] 0.76]
    if {$time eq {}} {
        error "the output never settles above 0.76 V within [lindex $t end] s"
    }
    report t_settle_us [expr {1e6 * $time}]
    report vout_high [peak_after_rise $t [column $data vout] 0.76]
}

# The same step from the operating point at zero input
proc figures::startup_dc {} {
    set data [table startup_dc]
    report vout_high [peak_after_rise [column $data time] [column $data vout] 0.76]
}

# The input has settled at 2.86 V by 15 us; the measured part begins where
# the steady-state benches begin theirs
proc figures::low_range {} {
    global settled
    set data [table low_range]
    report_output [column $data time] [column $data vout] $settled
}

# Cold start at 0 us; the measured part begins at 100 us
proc figures::cold_reg {} {
    set data [table cold_reg]
    report_output [column $data time] [column $data vout] 100e-6
}

# The input starts back up from 1.2 V at 65 us
proc figures::brownout {} {
    set data [table brownout]
    report vout_high [peak_once_above [column $data time] [column $data vout] 65e-6 0.76]
}

# Lowest and highest output of a bench from the end of settling to the end
proc settled_extremes {name} {
    global settled
    set data [table $name]
    set t [column $data time]
    return [extremes $t [column $data vout] $settled [lindex $t end]]
}

# The ramp starts from the steady state at 1.8 V once the loops have settled
proc figures::ramp {} {
    lassign [settled_extremes ramp] low high
    report vout_peak $low
    report vout_peak $high
}

# Divider stopped, input step from t = 0
proc figures::branch_powerup {} {
    set data [table branch_powerup]
    report vout_high [peak_after_rise [column $data time] [column $data vout] 0.76]
}

# The load steps once the loops have settled
proc figures::load_step {} {
    lassign [settled_extremes load_step] low high
    report vout_low $low
    report vout_high $high
}

proc figures::held {} {
    lassign [settled_extremes held] low high
    report vout_min $low
}

proc figures::lin_loop {} {
    set data [table lin_loop]
    lassign [phase_margin [column $data frequency] [column $data real] [column $data imaginary]] margin crossover
    report pm_deg $margin
    report crossover_khz [expr {1e-3 * $crossover}]
}

# The load steps at 60 us; the last 50 us give the final value
proc figures::freq_loop {} {
    set data [table freq_loop]
    set t [column $data time]
    report overshoot_pct [overshoot $t [column $data ctl] 60e-6 [expr {[lindex $t end] - 50e-6}]]
}

# Third full-swing edge among the three phases after run rises
proc figures::osc_start {} {
    set data [table osc_start]
    set t [column $data time]
    set enable [crossings $t [column $data run] 0.5 1]
    if {[llength $enable] == 0} {
        error "run never rises"
    }
    set enable [lindex $enable 0]
    set rail [lindex [column $data vring] end]
    set edges {}
    foreach phase {ph0 ph1 ph2} {
        set values [column $data $phase]
        foreach edge [concat [crossings $t $values [expr {0.9 * $rail}] 1] \
                             [crossings $t $values [expr {0.1 * $rail}] -1]] {
            if {$edge > $enable} {
                lappend edges $edge
            }
        }
    }
    set edges [lsort -real $edges]
    if {[llength $edges] < 3} {
        error "only [llength $edges] full-swing edges after run rises"
    }
    report t_start_us [expr {1e6 * ([lindex $edges 2] - $enable)}]
}

# Outputs are written as a share of vin, so they switch through 0.5
proc figures::det {} {
    set data [table det]
    set t [column $data time]
    set vin [column $data vin]
    lassign [trip_points $t $vin [column $data ok] 0.5] on_rise on_fall
    lassign [trip_points $t $vin [column $data hi] 0.5] hi_rise hi_fall
    report on_rise_v $on_rise
    report on_fall_v $on_fall
    report hi_rise_v $hi_rise
    report hi_fall_v $hi_fall
    set fast [table det_fast]
    set t [column $fast time]
    lassign [trip_points $t [column $fast vin] [column $fast hi] 0.5] fast_rise fast_fall
    report hi_lag_mv [expr {1e3 * max($fast_rise - $hi_rise, $hi_fall - $fast_fall)}]
}

# Power-up first, then the output ramps up and down through the skip threshold
# from 40 us; skip is high while the comparator lets the ring run
proc figures::skip_trip {} {
    set data [table skip_trip]
    set times {}
    set outputs {}
    set skips {}
    foreach t [column $data time] vout [column $data vout] skip [column $data skip] {
        if {$t >= 40e-6} {
            lappend times $t
            lappend outputs $vout
            lappend skips $skip
        }
    }
    lassign [trip_points $times $outputs $skips 0.5] release trip
    report skip_trip_v $trip
    report skip_release_v $release
}

# Start-up with amplifier offsets: the last 50 us must be in normal mode
proc figures::startup_offsets {} {
    set data [table startup_offsets]
    set t [column $data time]
    set from [expr {[lindex $t end] - 50e-6}]
    lassign [extremes $t [column $data flag] $from [lindex $t end]] low high
    report flag_v $high
    report pass_ua [expr {1e6 * [average $t [column $data pass] $from [lindex $t end]]}]
}

# Both amplifiers as followers; the last fifth of the run is averaged
proc figures::offsets {} {
    set data [table offsets]
    set t [column $data time]
    set from [expr {0.8 * [lindex $t end]}]
    set reference [average $t [column $data vref] $from [lindex $t end]]
    report freq_mv [expr {1e3 * ([average $t [column $data ctl] $from [lindex $t end]] - $reference)}]
    report lin_mv [expr {1e3 * ([average $t [column $data lin] $from [lindex $t end]] - $reference)}]
}

set bench [lindex $argv 0]
set folder [expr {[llength $argv] > 1 ? [lindex $argv 1] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
if {$folder eq ""} {
    puts stderr "usage: tclsh benches/figures.tcl BENCH ?FOLDER? (or set SIGNOFF_DIR)"
    exit 2
}
if {[info procs figures::$bench] eq ""} {
    puts stderr "no figures for bench '$bench'"
    exit 2
}
if {[catch {figures::$bench} message]} {
    puts stderr "$bench: $message"
    exit 1
}
