title {Mode control: ratio latch, break-before-make sequencer, test-pin gating}
port vin inout
port vss inout
port vbn inout
port vbp inout
port in_ok in
port in_hi in
port div_stop in
port lin_off in
port run out
port div3 out
port lin_dis out
group {ALL} {
    nfet_g5v0d10v5 M1 {d div_stop g vbn s vss b vss} {W 1 L 4} {pull-down, one n-unit}
    nfet_g5v0d10v5 M2 {d lin_off g vbn s vss b vss} {W 1 L 4} {pull-down, one n-unit}
    nfet_g5v0d10v5 M3 {d stop_b g div_stop s vss b vss} {W 0.42 L 2} {long L, pins may have slow edges}
    pfet_g5v0d10v5 M4 {d stop_b g div_stop s vin b vin} {W 0.42 L 2} {long L, slow input edge}
    nfet_g5v0d10v5 M5 {d lin_off_b g lin_off s vss b vss} {W 0.42 L 2} {long L, pins may have slow edges}
    pfet_g5v0d10v5 M6 {d lin_off_b g lin_off s vin b vin} {W 0.42 L 2} {long L, slow input edge}
    nfet_g5v0d10v5 M7 {d lin_dis g lin_off_b s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M8 {d lin_dis g lin_off_b s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M9 {d ok_b g in_ok s vss b vss} {W 0.42 L 2} {long L, starved comparator edges}
    pfet_g5v0d10v5 M10 {d ok_b g in_ok s vin b vin} {W 0.42 L 2} {long L, slow input edge}
    nfet_g5v0d10v5 M11 {d ok g ok_b s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M12 {d ok g ok_b s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M13 {d hi_b g in_hi s vss b vss} {W 0.42 L 2} {long L, starved comparator edges}
    pfet_g5v0d10v5 M14 {d hi_b g in_hi s vin b vin} {W 0.42 L 2} {long L, slow input edge}
    nfet_g5v0d10v5 M15 {d hi g hi_b s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M16 {d hi g hi_b s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M17 {d hi_n g hi s vss b vss} {W 0.42 L 0.5} {sharp complement for the latch}
    pfet_g5v0d10v5 M18 {d hi_n g hi s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M19 {d x1 g hi s n_x1 b vss} {W 0.42 L 0.5} {exclusive-or from four NAND gates}
    nfet_g5v0d10v5 M20 {d n_x1 g div3 s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M21 {d x1 g hi s vin b vin} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M22 {d x1 g div3 s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M23 {d x2 g hi s n_x2 b vss} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M24 {d n_x2 g x1 s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M25 {d x2 g hi s vin b vin} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M26 {d x2 g x1 s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M27 {d x3 g div3 s n_x3 b vss} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M28 {d n_x3 g x1 s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M29 {d x3 g div3 s vin b vin} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M30 {d x3 g x1 s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M31 {d change g x2 s n_change b vss} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M32 {d n_change g x3 s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M33 {d change g x2 s vin b vin} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M34 {d change g x3 s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M35 {d change_b g change s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M36 {d change_b g change s vin b vin} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M37 {d slow g change_b s starve b vin} {W 0.42 L 0.5} {charges the delay node}
    pfet_g5v0d10v5 M38 {d starve g vbp s vin b vin} {W 1 L 4 mult 4} {40 nA, about 0.5 us into the delay node}
    nfet_g5v0d10v5 M39 {d slow g change_b s vss b vss} {W 0.42 L 0.5} {fast discharge}
    cap_mim_m3_1 C1 {top slow bottom vss} {W 3 L 3} {delay capacitor, 18 fF}
    nfet_g5v0d10v5 M40 {d slow_b g slow s vss b vss} {W 0.42 L 2} {long L against the slow edge}
    pfet_g5v0d10v5 M41 {d slow_b g slow s vin b vin} {W 0.42 L 2} {long L, slow input edge}
    nfet_g5v0d10v5 M42 {d latch g slow_b s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M43 {d latch g slow_b s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M44 {d set_b g latch s n_set_b b vss} {W 0.42 L 0.5} {set while the latch is open and in_hi is high}
    nfet_g5v0d10v5 M45 {d n_set_b g hi s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M46 {d set_b g latch s vin b vin} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M47 {d set_b g hi s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M48 {d set g set_b s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M49 {d set g set_b s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M50 {d reset_a g latch s n_reset_a b vss} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M51 {d n_reset_a g hi_n s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M52 {d reset_a g latch s vin b vin} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M53 {d reset_a g hi_n s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M54 {d reset g reset_a s n_reset b vss} {W 0.42 L 0.5} {reset also while in_ok is low}
    nfet_g5v0d10v5 M55 {d n_reset g ok s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M56 {d reset g reset_a s vin b vin} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M57 {d reset g ok s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M58 {d q g reset s vss b vss} {W 0.42 L 0.5} {SR latch}
    nfet_g5v0d10v5 M59 {d q g q_b s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M60 {d q g reset s p_q b vin} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M61 {d p_q g q_b s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M62 {d q_b g set s vss b vss} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M63 {d q_b g q s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M64 {d q_b g set s p_q_b b vin} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M65 {d p_q_b g q s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M66 {d div3 g q_b s vss b vss} {W 0.42 L 0.5} {buffer}
    pfet_g5v0d10v5 M67 {d div3 g q_b s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M68 {d steady g change s vss b vss} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M69 {d steady g latch s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M70 {d steady g change s p_steady b vin} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M71 {d p_steady g latch s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M72 {d steady_b g steady s vss b vss} {W 0.42 L 2} {long L, run rises after the latch has closed}
    pfet_g5v0d10v5 M73 {d steady_b g steady s vin b vin} {W 0.42 L 2} {long L, slow input edge}
    nfet_g5v0d10v5 M74 {d settled g steady_b s vss b vss} {W 0.42 L 2} {long L, slow input edge}
    pfet_g5v0d10v5 M75 {d settled g steady_b s vin b vin} {W 0.42 L 2} {long L, slow input edge}
    nfet_g5v0d10v5 M76 {d run_b g settled s n1_run_b b vss} {W 0.42 L 0.5} {run needs in_ok, no stop pin and no ratio change}
    nfet_g5v0d10v5 M77 {d n1_run_b g ok s n2_run_b b vss} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M78 {d n2_run_b g stop_b s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M79 {d run_b g settled s vin b vin} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M80 {d run_b g ok s vin b vin} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M81 {d run_b g stop_b s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 M82 {d run g run_b s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 M83 {d run g run_b s vin b vin} {W 0.42 L 0.5} {minimum}
}
