title {Output decoupling, MIM stacked over thin-oxide MOS}
port vout inout
port vss inout
group {ALL} {
    cap_mim_m3_1 C1 {top vout bottom vss} {W 30 L 30 mult 84} {84 plates of 1.8 pF}
    nfet_01v8 M1 {d vss g vout s vss b vss} {W 10 L 10 mult 540} {inverted at 0.8 V, about 400 pF under the MIM}
}
