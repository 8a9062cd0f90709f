title {Bias lines: vbn from the 100 nA reference, vbp from a PMOS diode that vbn feeds}
port vin inout
port vss inout
port ibias in
port vbn out
port vbp out
group {ALL} {
    nfet_g5v0d10v5 M0 {d ibias g ibias s vss b vss} {W 1 L 4 mult 10} {diode, ten n-units at 10 nA each}
    res_xhigh_po R0 {p ibias m vbn b vss} {W 0.35 L 50} {with C0, filters kicks off vbn}
    cap_mim_m3_1 C0 {top vbn bottom vss} {W 10 L 10} {0.2 pF, holds vbn}
    nfet_g5v0d10v5 M1 {d vbp g vbn s vss b vss} {W 1 L 4 mult 2} {two n-units, 20 nA into the PMOS diode}
    pfet_g5v0d10v5 M2 {d vbp g vbp s vin b vin} {W 1 L 4 mult 2} {diode, two p-units at 10 nA each}
    cap_mim_m3_1 C1 {top vin bottom vbp} {W 10 L 10} {keeps vbp riding on vin}
}
