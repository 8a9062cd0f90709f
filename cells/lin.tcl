title {Linear branch: 5T OTA, native follower, sag boost and pass-current flag}
port vin inout
port vss inout
port vout inout
port vref in
port tap_lin in
port tap_boost in
port vbn in
port vbp in
port lin_dis in
port lin_flag out
group {ALL} {
    pfet_g5v0d10v5 MT {d ts g vbp s vin b vin} {W 1 L 4 mult 3} {three p-units, 30 nA tail}
    pfet_g5v0d10v5 MA {d ts g rd s vin b vin} {W 5 L 1 mult 3} {3 of 10 diode units, adaptive tail}
    pfet_g5v0d10v5 MBM {d ts g bd s vin b vin} {W 1 L 4 mult 4} {boost mirror, 1:1}
    pfet_g5v0d10v5 MEN {d cs g lin_dis s ts b vin} {W 1 L 1} {enable switch, cuts every tail source}
    pfet_g5v0d10v5 M1 {d n1 g vref s cs b cs} {W 5 L 8} {input pair 1:3, area for offset, body tied for headroom}
    pfet_g5v0d10v5 M2A {d gate g tap_lin s cs b cs} {W 5 L 8} {input pair, three copies}
    pfet_g5v0d10v5 M2B {d gate g tap_lin s cs b cs} {W 5 L 8} {input pair}
    pfet_g5v0d10v5 M2C {d gate g tap_lin s cs b cs} {W 5 L 8} {input pair}
    nfet_05v0_nvt M3 {d n1 g n1 s ms b vss} {W 1 L 8} {native mirror on vout, headroom at 1.8 V, long L for hot}
    nfet_05v0_nvt M4 {d gate g n1 s ms b vss} {W 1 L 8 mult 3} {1:3 mirror, fast pull-down, clamps the gate at vout}
    nfet_05v0_nvt MS {d ms g lin_en s vout b vss} {W 1 L 0.9} {opens the mirror return while off, no vout leak}
    nfet_05v0_nvt MP {d vin g gate s vout b vss} {W 1 L 2 mult 20} {pass, 10 uA at 1.21 V gate in ss cold}
    nfet_05v0_nvt MR {d rd g gate s vout b vss} {W 1 L 2} {1:20 replica}
    pfet_g5v0d10v5 MD {d rd g rd s vin b vin} {W 5 L 1 mult 10} {replica diode, ten units, low Vsg}
    cap_mim_m3_1 CC {top gate bottom vss} {W 30 L 30 mult 4} {7.2 pF, dominant pole at the gate}
    nfet_g5v0d10v5 MOG {d gate g lin_dis s vss b vss} {W 1 L 1} {off, gate to vss}
    pfet_g5v0d10v5 MEP {d lin_en g lin_dis s vin b vin} {W 1 L 1} {enable inverter}
    nfet_g5v0d10v5 MEI {d lin_en g lin_dis s vss b vss} {W 1 L 1} {enable inverter}
    nfet_g5v0d10v5 MCT {d bcs g vbn s vss b vss} {W 1 L 4 mult 2} {two n-units, comparator tail, alive before vbp at start-up}
    nfet_05v0_nvt MC1 {d bn1 g vref s bcs b vss} {W 1 L 8} {native pair, works at 0.4 V inputs}
    nfet_05v0_nvt MC2 {d bout g tap_boost s bcs b vss} {W 1 L 8} {native pair}
    pfet_g5v0d10v5 MC3 {d bn1 g bn1 s vin b vin} {W 1 L 4} {comparator mirror}
    pfet_g5v0d10v5 MC4 {d bout g bn1 s vin b vin} {W 1 L 4} {comparator mirror, bout high in a sag}
    pfet_g5v0d10v5 MV1 {d bb g vbp s vin b vin} {W 1 L 4} {one p-unit load}
    nfet_g5v0d10v5 MV2 {d bb g bout s vss b vss} {W 1 L 4} {gain stage, trips near 0.7 V so bout swings little}
    pfet_g5v0d10v5 MV3 {d bx g bb s vin b vin} {W 1 L 1} {nor with lin_dis}
    pfet_g5v0d10v5 MV4 {d bst g lin_dis s bx b vin} {W 1 L 1} {nor with lin_dis}
    nfet_g5v0d10v5 MV5 {d bst g bb s vss b vss} {W 1 L 1} {nor with lin_dis}
    nfet_g5v0d10v5 MV6 {d bst g lin_dis s vss b vss} {W 1 L 1} {nor with lin_dis}
    nfet_g5v0d10v5 MBN {d bn g vbn s vss b vss} {W 1 L 4 mult 27} {27 n-units, tenfold tail in a sag}
    nfet_g5v0d10v5 MBS {d bd g bst s bn b vss} {W 1 L 1} {boost switch}
    pfet_g5v0d10v5 MBD {d bd g bd s vin b vin} {W 1 L 4 mult 4} {boost diode, local node so it slews fast}
    pfet_g5v0d10v5 MF {d fc g rd s vin b vin} {W 5 L 1} {one diode unit, pass/200}
    nfet_g5v0d10v5 MFS {d fc g vbn s vss b vss} {W 1 L 4} {one n-unit, trips at 2 uA pass}
    nfet_g5v0d10v5 MFO {d fc g lin_dis s vss b vss} {W 1 L 1} {off, flag low}
    pfet_g5v0d10v5 MI1 {d fp g vbp s vin b vin} {W 1 L 4} {starved inverter, p-unit}
    pfet_g5v0d10v5 MI2 {d fo g fc s fp b vin} {W 1 L 1} {starved inverter}
    nfet_g5v0d10v5 MI3 {d fo g fc s fn b vss} {W 1 L 1} {starved inverter}
    nfet_g5v0d10v5 MI4 {d fn g vbn s vss b vss} {W 1 L 4} {starved inverter, n-unit}
    pfet_g5v0d10v5 MI5 {d lin_flag g fo s vin b vin} {W 1 L 1} {output inverter}
    nfet_g5v0d10v5 MI6 {d lin_flag g fo s vss b vss} {W 1 L 1} {output inverter}
}
