title {400 units of 82.5 kOhm from vin, taps counted from vss}
port vin inout
port vss inout
port tap_on out
port tap_hi out
group {ALL} {
    res_xhigh_po R1 {p tap_hi m vss b vss} {W 0.35 L 626} {56 units of 11.18 um, ratio taps at 0.140}
    res_xhigh_po R2 {p tap_on m tap_hi b vss} {W 0.35 L 463} {41.4 units, enable tap at 0.2435}
    res_xhigh_po R3 {p vin m tap_on b vss} {W 0.35 L 3383} {302.6 units, 100 nA at 3.3 V}
    cap_mim_m3_1 C3 {top vin bottom tap_on} {W 22.4 L 22.4} {speed-up caps in inverse ratio, 1.0 pF for 302 units}
    cap_mim_m3_1 C2 {top tap_on bottom tap_hi} {W 30 L 30 mult 4} {7.2 pF for 42 units}
    cap_mim_m3_1 C1 {top tap_hi bottom vss} {W 30 L 30 mult 3} {5.4 pF for 56 units}
}
