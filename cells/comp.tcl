title {Comparator with built-in hysteresis}
port vin inout
port vss inout
port inp in
port inn in
port vbp inout
port vbn inout
port out out
group {ALL} {
    pfet_g5v0d10v5 M1 {d tail g vbp s vin b vin} {W 1 L 4 mult 3} {three p-units, 30 nA for a 2 us decision}
    pfet_g5v0d10v5 M2 {d a g inp s tail b tail} {W 20 L 4 nf 8} {80 um2 against offset, wide for headroom at 1.55 V}
    pfet_g5v0d10v5 M3 {d b g inn s tail b tail} {W 20 L 4 nf 8} {80 um2 against offset, wide for headroom at 1.55 V}
    nfet_g5v0d10v5 M4 {d a g a s vss b vss} {W 4 L 8} {mirror diode, 32 um2 against offset}
    nfet_g5v0d10v5 M5 {d b g a s vss b vss} {W 4 L 8} {mirror output}
    nfet_g5v0d10v5 M6 {d b g a s h b vss} {W 1 L 8} {a quarter more sink while low sets the hysteresis}
    nfet_g5v0d10v5 M7 {d h g c s vss b vss} {W 1 L 1} {hysteresis switch}
    pfet_g5v0d10v5 M8 {d c g vbp s vin b vin} {W 1 L 4 mult 2} {second stage, two p-units}
    nfet_g5v0d10v5 M9 {d c g b s vss b vss} {W 1 L 4} {gain stage}
    nfet_g5v0d10v5 M10 {d d g c s n1 b vss} {W 0.42 L 1} {current-starved output inverter}
    pfet_g5v0d10v5 M11 {d d g c s p1 b vin} {W 0.42 L 1} {as the device beside it}
    nfet_g5v0d10v5 M12 {d n1 g vbn s vss b vss} {W 1 L 4 mult 2} {20 nA pull-down limit}
    pfet_g5v0d10v5 M13 {d p1 g vbp s vin b vin} {W 1 L 4 mult 2} {20 nA pull-up limit}
    nfet_g5v0d10v5 M14 {d e g d s vss b vss} {W 0.42 L 0.5} {buffer for the pins}
    pfet_g5v0d10v5 M15 {d e g d s vin b vin} {W 1 L 0.5} {as the device beside it}
    nfet_g5v0d10v5 M16 {d out g e s vss b vss} {W 0.42 L 0.5} {as the device beside it}
    pfet_g5v0d10v5 M17 {d out g e s vin b vin} {W 1 L 0.5} {as the device beside it}
}
