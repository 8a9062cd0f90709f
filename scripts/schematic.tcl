# Draws an xschem schematic from a cell description in cells/NAME.tcl
# usage: tclsh scripts/schematic.tcl cells/NAME.tcl ?OUTPUT.sch?

namespace eval schematic {
    variable title ""
    variable notes {}
    variable ports {}
    variable bands {{}}
    variable current {}

    # pin order and symbol of each device kind
    variable kinds {
        nfet_g5v0d10v5 {mos {d g s b}}
        pfet_g5v0d10v5 {mos {d g s b}}
        nfet_01v8      {mos {d g s b}}
        pfet_01v8      {mos {d g s b}}
        nfet_01v8_lvt  {mos {d g s b}}
        pfet_01v8_lvt  {mos {d g s b}}
        nfet_05v0_nvt  {mos {d g s b}}
        cap_mim_m3_1   {mim {top bottom}}
        res_xhigh_po   {res {p m b}}
        capa           {wire {p m}}
    }

    # where each pin of a symbol lies, and the side that its label faces
    variable offsets {
        nmos {d {20 -30 1} g {-20 0 0} s {20 30 1} b {20 0 1}}
        pmos {d {20 30 1} g {-20 0 0} s {20 -30 1} b {20 0 1}}
        mim  {top {0 -30 1} bottom {0 30 1}}
        res  {p {0 -30 1} m {0 30 1} b {-20 0 0}}
        wire {p {0 -30 1} m {0 30 1}}
    }
}

proc schematic::title {text} {
    variable title $text
}

# a remark under the title, for a hazard or an unusual choice
proc schematic::note {text} {
    variable notes
    lappend notes $text
}

proc schematic::port {name direction} {
    variable ports
    if {$direction ni {in out inout}} {
        error "port $name: direction '$direction' is not in, out or inout"
    }
    lappend ports $name $direction
}

# a new row of groups below the last one
proc schematic::band {} {
    variable bands
    lappend bands {}
}

proc schematic::group {label body} {
    variable bands
    variable current {}
    namespace eval ::schematic::devices $body
    set last [lindex $bands end]
    lappend last [list $label $current]
    lset bands end $last
}

proc schematic::device {kind name pins parameters comment} {
    variable kinds
    variable current
    if {![dict exists $kinds $kind]} {
        error "$name: unknown device kind '$kind'"
    }
    lassign [dict get $kinds $kind] shape order
    if {[lsort [dict keys $pins]] ne [lsort $order]} {
        error "$name: pins [dict keys $pins] for a $kind, which has $order"
    }
    if {$comment eq ""} {
        error "$name: every device needs the reason for its size"
    }
    lappend current [list $kind $name $pins $parameters $comment]
}

namespace eval schematic::devices {
    foreach kind [dict keys $::schematic::kinds] {
        proc $kind {name pins parameters comment} \
            "::schematic::device $kind \$name \$pins \$parameters \$comment"
    }
}

proc schematic::attributes {kind name parameters} {
    set p [dict merge {nf 1 mult 1} $parameters]
    switch -glob -- $kind {
        *fet* {
            foreach key {W L} {
                if {![dict exists $p $key]} {
                    error "$name: no $key"
                }
            }
            set geometry [join [list \
                "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"" \
                "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"" \
                "as=\"'int((nf+2)/2) * W/nf * 0.29'\"" \
                "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"" \
                "nrd=\"'0.29 / W'\"" "nrs=\"'0.29 / W'\"" "sa=0 sb=0 sd=0"]]
            return "name=$name L=[dict get $p L] W=[dict get $p W] nf=[dict get $p nf] mult=[dict get $p mult] $geometry model=$kind spiceprefix=X"
        }
        cap_mim_m3_1 {
            return "name=$name model=cap_mim_m3_1 W=[dict get $p W] L=[dict get $p L] MF=[dict get $p mult] spiceprefix=X"
        }
        res_xhigh_po {
            return "name=$name\nW=[dict get $p W]\nL=[dict get $p L]\nmodel=res_xhigh_po\nspiceprefix=X\nmult=[dict get $p mult]"
        }
        capa {
            return "name=$name m=1 value=[dict get $p value] footprint=1206 device=\"wire load\""
        }
    }
}

proc schematic::symbol {kind} {
    if {$kind eq "capa"} {
        return devices/capa.sym
    }
    return sky130_fd_pr/$kind.sym
}

proc schematic::shape {kind} {
    variable kinds
    set shape [lindex [dict get $kinds $kind] 0]
    if {$shape eq "mos"} {
        return [string index $kind 0]mos
    }
    return $shape
}

# Groups stand side by side in signal-flow order, each a column of devices
# under its label in a box; a band starts a new row of groups.
proc schematic::draw {} {
    variable title
    variable notes
    variable ports
    variable bands
    variable offsets
    set lines {}
    lappend lines "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"
    lappend lines "T {$title} -400 -330 0 0 0.5 0.5 {}"
    set y -270
    foreach note $notes {
        lappend lines "T {$note} -400 $y 0 0 0.3 0.3 {}"
        incr y 30
    }
    lappend lines "T {Drawn by scripts/schematic.tcl from the description beside it} -400 $y 0 0 0.25 0.25 {}"
    set top [expr {$y + 120}]

    set y [expr {$top + 20}]
    set number 0
    foreach {name direction} $ports {
        set symbol [dict get {in ipin out opin inout iopin} $direction]
        lappend lines "C {devices/$symbol.sym} -400 $y 0 0 {name=p[incr number] lab=$name}"
        incr y 30
    }

    set label 0
    set pitch 150
    set width 560
    foreach band $bands {
        set x 0
        set tallest 0
        foreach group $band {
            lassign $group heading devices
            set height [expr {80 + $pitch * [llength $devices]}]
            set tallest [expr {max($tallest, $height)}]
            lappend lines "T {$heading} [expr {$x - 60}] [expr {$top - 10}] 0 0 0.35 0.35 {}"
            lappend lines "B 4 [expr {$x - 80}] [expr {$top - 20}] [expr {$x + $width - 120}] [expr {$top + $height}] {fill=false}"
            set device_y [expr {$top + 90}]
            foreach device $devices {
                lassign $device kind name pins parameters comment
                set attributes [attributes $kind $name $parameters]
                lappend lines "C {[symbol $kind]} $x $device_y 0 0 {$attributes}"
                dict for {pin position} [dict get $offsets [shape $kind]] {
                    lassign $position dx dy flip
                    set net [dict get $pins $pin]
                    lappend lines "C {devices/lab_pin.sym} [expr {$x + $dx}] [expr {$device_y + $dy}] 0 $flip {name=l[incr label] sig_type=std_logic lab=$net}"
                }
                lappend lines "T {$comment} [expr {$x + 120}] [expr {$device_y - 20}] 0 0 0.2 0.2 {}"
                incr device_y $pitch
            }
            incr x $width
        }
        incr top [expr {$tallest + 80}]
    }
    return [join $lines "\n"]\n
}

proc schematic::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: tclsh scripts/schematic.tcl cells/NAME.tcl ?OUTPUT.sch?"
        exit 2
    }
    lassign $arguments description output
    namespace eval ::schematic [list source $description]
    set text [draw]
    if {$output eq ""} {
        puts -nonewline $text
    } else {
        set channel [open $output w]
        puts -nonewline $channel $text
        close $channel
    }
}

schematic::main $argv
