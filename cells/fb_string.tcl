title {Five dividers from vout, one for each threshold, each of 100 units of 22 um of res_xhigh_po}
note {No piece is shorter than 1000 um: the kit model of res_xhigh_po turns negative at about 7 V per um of piece,}
note {and a short piece between close taps let ngspice settle on a false solution of hundreds of volts.}
port vout inout
port vss inout
port tap_skip out
port tap_osc out
port tap_sag out
port tap_lin out
port tap_boost out
group {ALL} {
    res_xhigh_po Rskip_bot {p tap_skip m vss b vss} {W 0.35 L 1078} {49 units: skip at 0.4 x 100 / 49 = 0.816 V}
    res_xhigh_po Rskip_top {p vout m tap_skip b vss} {W 0.35 L 1122} {51 units; the divider draws 50 nA at 0.8 V}
    res_xhigh_po Rosc_bot {p tap_osc m vss b vss} {W 0.35 L 1100} {50 units: set point 0.800 V}
    res_xhigh_po Rosc_top {p vout m tap_osc b vss} {W 0.35 L 1100} {50 units}
    res_xhigh_po Rsag_bot {p tap_sag m vss b vss} {W 0.35 L 1122} {51 units: sag at 0.784 V}
    res_xhigh_po Rsag_top {p vout m tap_sag b vss} {W 0.35 L 1078} {49 units}
    res_xhigh_po Rlin_bot {p tap_lin m vss b vss} {W 0.35 L 1144} {52 units: linear set point 0.769 V}
    res_xhigh_po Rlin_top {p vout m tap_lin b vss} {W 0.35 L 1056} {48 units}
    res_xhigh_po Rboost_bot {p tap_boost m vss b vss} {W 0.35 L 1188} {54 units: tail boost at 0.741 V}
    res_xhigh_po Rboost_top {p vout m tap_boost b vss} {W 0.35 L 1012} {46 units}
    cap_mim_m3_1 Cskip_top {top vout bottom tap_skip} {W 16 L 16} {speed-up, about 0.5 pF: the skip comparator sees a step at once}
    cap_mim_m3_1 Cskip_bot {top tap_skip bottom vss} {W 16 L 16} {with the tap loads, in the divider's ratio, so the step is not overshot}
    cap_mim_m3_1 Csag_top {top vout bottom tap_sag} {W 16 L 16} {speed-up for the sag comparator}
    cap_mim_m3_1 Csag_bot {top tap_sag bottom vss} {W 15.5 L 15.5} {in the divider's ratio with the tap loads}
    cap_mim_m3_1 Cboost_top {top vout bottom tap_boost} {W 16 L 16} {speed-up for the tail-boost comparator}
    cap_mim_m3_1 Cboost_bot {top tap_boost bottom vss} {W 14 L 14} {in the divider's ratio with the tap loads}
}
