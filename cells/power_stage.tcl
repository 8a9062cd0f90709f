title {luvran power stage: three interleaved series-parallel units, vboot pump}
port vin inout
port vss inout
port vout out
port vring inout
port ph0 in
port ph1 in
port ph2 in
port run in
port div3 in
group {ALL} {
    pfet_g5v0d10v5 Mrun_p {d run_n g run s vin b vin} {W 0.42 L 0.5} {minimum, static}
    nfet_g5v0d10v5 Mrun_n {d run_n g run s vss b vss} {W 0.42 L 0.5} {minimum, static}
    pfet_g5v0d10v5 Mdiv_p {d div3_n g div3 s vin b vin} {W 0.42 L 0.5} {minimum, static}
    nfet_g5v0d10v5 Mdiv_n {d div3_n g div3 s vss b vss} {W 0.42 L 0.5} {minimum, static}
    pfet_01v8 Mph_p_0 {d phase_n_0 g ph0 s vring b vring} {W 0.42 L 0.35} {small load on the ring tap}
    nfet_01v8 Mph_n_0 {d phase_n_0 g ph0 s vss b vss} {W 0.42 L 0.35} {small load on the ring tap}
    nfet_g5v0d10v5 Mls_a_0 {d request_n_0 g ph0 s ls_stack_0 b vss} {W 1 L 0.5} {wins against the long pull-up at 1.3 V}
    nfet_g5v0d10v5 Mls_en_0 {d ls_stack_0 g run s vss b vss} {W 1 L 0.5} {as ls_a, cuts the request while run is low}
    nfet_g5v0d10v5 Mls_b_0 {d request_0 g phase_n_0 s vss b vss} {W 1 L 0.5} {wins against the long pull-up at 1.3 V}
    nfet_g5v0d10v5 Mls_rst_0 {d request_0 g run_n s vss b vss} {W 0.42 L 0.5} {static reset, minimum}
    pfet_g5v0d10v5 Mls_pa_0 {d request_n_0 g request_0 s vin b vin} {W 0.42 L 4} {long L, weak against the inputs}
    pfet_g5v0d10v5 Mls_pb_0 {d request_0 g request_n_0 s vin b vin} {W 0.42 L 4} {long L, weak against the inputs}
    pfet_g5v0d10v5 Mser_p1_0 {d ser_s1_0 g request_n_0 s vin b vin} {W 0.42 L 2} {long L, slow rise sets the dead time}
    pfet_g5v0d10v5 Mser_p2_0 {d ser_s2_0 g gate_s46_0 s ser_s1_0 b vin} {W 0.42 L 2} {long L, slow rise sets the dead time}
    pfet_g5v0d10v5 Mser_p3_0 {d series_0 g gate_s57_0 s ser_s2_0 b vin} {W 0.42 L 2} {long L, slow rise sets the dead time}
    nfet_g5v0d10v5 Mser_n1_0 {d series_0 g request_n_0 s vss b vss} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 Mser_n2_0 {d series_0 g gate_s46_0 s vss b vss} {W 0.42 L 0.5} {minimum, senses S4 and S6 gates}
    nfet_g5v0d10v5 Mser_n3_0 {d series_0 g gate_s57_0 s vss b vss} {W 0.42 L 0.5} {minimum, senses S5 and S7 gates}
    pfet_g5v0d10v5 Mpar_p1_0 {d par_s1_0 g request_0 s vin b vin} {W 0.42 L 2} {long L, slow rise sets the dead time}
    pfet_g5v0d10v5 Mpar_p2_0 {d par_s2_0 g run_n s par_s1_0 b vin} {W 0.42 L 2} {long L, slow rise sets the dead time}
    pfet_g5v0d10v5 Mpar_p3_0 {d par_s3_0 g gate_s3_0 s par_s2_0 b vin} {W 0.42 L 2} {long L, slow rise sets the dead time}
    pfet_g5v0d10v5 Mpar_p4_0 {d parallel_0 g gate_s8_0 s par_s3_0 b vin} {W 0.42 L 2} {long L, slow rise sets the dead time}
    nfet_g5v0d10v5 Mpar_n1_0 {d parallel_0 g request_0 s vss b vss} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 Mpar_n2_0 {d parallel_0 g run_n s vss b vss} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 Mpar_n3_0 {d parallel_0 g gate_s3_0 s vss b vss} {W 0.42 L 0.5} {minimum, senses S3 gate}
    nfet_g5v0d10v5 Mpar_n4_0 {d parallel_0 g gate_s8_0 s vss b vss} {W 0.42 L 0.5} {minimum, senses S8 gate}
    pfet_g5v0d10v5 Md1_p_0 {d gate_s1_0 g series_0 s vin b vin} {W 0.42 L 0.5} {minimum, S1 gate is small}
    nfet_g5v0d10v5 Md1_n_0 {d gate_s1_0 g series_0 s vss b vss} {W 0.42 L 0.5} {minimum, S1 gate is small}
    pfet_g5v0d10v5 Mdp_p_0 {d parallel_n_0 g parallel_0 s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 Mdp_n_0 {d parallel_n_0 g parallel_0 s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 Md57_p_0 {d gate_s57_0 g parallel_n_0 s vin b vin} {W 0.42 L 0.5} {minimum, two small gates}
    nfet_g5v0d10v5 Md57_n_0 {d gate_s57_0 g parallel_n_0 s vss b vss} {W 0.42 L 0.5} {minimum, two small gates}
    pfet_g5v0d10v5 Md2_pa_0 {d gate_s2_0 g series_0 s vin b vin} {W 0.42 L 0.5} {minimum NAND}
    pfet_g5v0d10v5 Md2_pb_0 {d gate_s2_0 g div3 s vin b vin} {W 0.42 L 0.5} {minimum NAND}
    nfet_g5v0d10v5 Md2_na_0 {d gate_s2_0 g series_0 s nand2_stack_0 b vss} {W 0.42 L 0.5} {minimum NAND}
    nfet_g5v0d10v5 Md2_nb_0 {d nand2_stack_0 g div3 s vss b vss} {W 0.42 L 0.5} {minimum NAND}
    pfet_g5v0d10v5 Md9_pa_0 {d gate_s9_0 g series_0 s vin b vin} {W 0.42 L 0.5} {minimum NAND}
    pfet_g5v0d10v5 Md9_pb_0 {d gate_s9_0 g div3_n s vin b vin} {W 0.42 L 0.5} {minimum NAND}
    nfet_g5v0d10v5 Md9_na_0 {d gate_s9_0 g series_0 s nand9_stack_0 b vss} {W 0.42 L 0.5} {minimum NAND}
    nfet_g5v0d10v5 Md9_nb_0 {d nand9_stack_0 g div3_n s vss b vss} {W 0.42 L 0.5} {minimum NAND}
    nfet_g5v0d10v5 Mb3_na_0 {d boot3_a_0 g series_0 s vss b vss} {W 0.42 L 0.5} {minimum, beats the long pull-up}
    nfet_g5v0d10v5 Mb3_nb_0 {d boot3_b_0 g gate_s1_0 s vss b vss} {W 0.42 L 0.5} {minimum, beats the long pull-up}
    pfet_g5v0d10v5 Mb3_pa_0 {d boot3_a_0 g boot3_b_0 s vboot b vboot} {W 0.42 L 2} {long L, weak latch}
    pfet_g5v0d10v5 Mb3_pb_0 {d boot3_b_0 g boot3_a_0 s vboot b vboot} {W 0.42 L 2} {long L, weak latch}
    pfet_g5v0d10v5 Mb3_po_0 {d gate_s3_0 g boot3_a_0 s vboot b vboot} {W 0.42 L 0.5} {minimum, switch gates are small}
    nfet_g5v0d10v5 Mb3_no_0 {d gate_s3_0 g boot3_a_0 s vss b vss} {W 0.42 L 0.5} {minimum, switch gates are small}
    nfet_g5v0d10v5 Mb46_na_0 {d boot46_a_0 g parallel_0 s vss b vss} {W 0.42 L 0.5} {minimum, beats the long pull-up}
    nfet_g5v0d10v5 Mb46_nb_0 {d boot46_b_0 g parallel_n_0 s vss b vss} {W 0.42 L 0.5} {minimum, beats the long pull-up}
    pfet_g5v0d10v5 Mb46_pa_0 {d boot46_a_0 g boot46_b_0 s vboot b vboot} {W 0.42 L 2} {long L, weak latch}
    pfet_g5v0d10v5 Mb46_pb_0 {d boot46_b_0 g boot46_a_0 s vboot b vboot} {W 0.42 L 2} {long L, weak latch}
    pfet_g5v0d10v5 Mb46_po_0 {d gate_s46_0 g boot46_a_0 s vboot b vboot} {W 0.42 L 0.5} {minimum, switch gates are small}
    nfet_g5v0d10v5 Mb46_no_0 {d gate_s46_0 g boot46_a_0 s vss b vss} {W 0.42 L 0.5} {minimum, switch gates are small}
    nfet_g5v0d10v5 Mb8_na_0 {d boot8_a_0 g series_0 s boot8_stack_0 b vss} {W 0.42 L 0.5} {minimum, beats the long pull-up}
    nfet_g5v0d10v5 Mb8_ns_0 {d boot8_stack_0 g div3_n s vss b vss} {W 0.42 L 0.5} {divide-by-two only}
    nfet_g5v0d10v5 Mb8_nb_0 {d boot8_b_0 g gate_s9_0 s vss b vss} {W 0.42 L 0.5} {minimum, beats the long pull-up}
    pfet_g5v0d10v5 Mb8_pa_0 {d boot8_a_0 g boot8_b_0 s vboot b vboot} {W 0.42 L 2} {long L, weak latch}
    pfet_g5v0d10v5 Mb8_pb_0 {d boot8_b_0 g boot8_a_0 s vboot b vboot} {W 0.42 L 2} {long L, weak latch}
    pfet_g5v0d10v5 Mb8_po_0 {d gate_s8_0 g boot8_a_0 s vboot b vboot} {W 0.42 L 0.5} {minimum, switch gates are small}
    nfet_g5v0d10v5 Mb8_no_0 {d gate_s8_0 g boot8_a_0 s vss b vss} {W 0.42 L 0.5} {minimum, switch gates are small}
    pfet_g5v0d10v5 MS1_0 {d c1_top_0 g gate_s1_0 s vin b vin} {W 1.5 L 0.5} {about 10 kOhm at 1.8 V}
    pfet_g5v0d10v5 MS2_0 {d c1_bot_0 g gate_s2_0 s c2_top_0 b vin} {W 2 L 0.5} {wider, body effect from the n-well on vin}
    nfet_g5v0d10v5 MS3_0 {d c2_bot_0 g gate_s3_0 s vout b vss} {W 0.6 L 0.5} {slightly wider, series current in both ratios}
    nfet_g5v0d10v5 MS4_0 {d c1_top_0 g gate_s46_0 s vout b vss} {W 0.5 L 0.5} {about 10 kOhm from vboot}
    nfet_g5v0d10v5 MS5_0 {d c1_bot_0 g gate_s57_0 s vss b vss} {W 0.5 L 0.5} {about 10 kOhm at 1.8 V}
    nfet_g5v0d10v5 MS6_0 {d c2_top_0 g gate_s46_0 s vout b vss} {W 0.5 L 0.5} {about 10 kOhm from vboot}
    nfet_g5v0d10v5 MS7_0 {d c2_bot_0 g gate_s57_0 s vss b vss} {W 0.5 L 0.5} {about 10 kOhm at 1.8 V}
    nfet_g5v0d10v5 MS8_0 {d c1_bot_0 g gate_s8_0 s vout b vss} {W 0.5 L 0.5} {about 10 kOhm from vboot}
    pfet_g5v0d10v5 MS9_0 {d c2_top_0 g gate_s9_0 s vin b vin} {W 1.5 L 0.5} {about 10 kOhm at 1.8 V}
    cap_mim_m3_1 C1_0 {top c1_top_0 bottom c1_bot_0} {W 31.5 L 31.5 mult 4} {8 pF}
    cap_mim_m3_1 C2_0 {top c2_top_0 bottom c2_bot_0} {W 31.5 L 31.5 mult 4} {8 pF}
    capa Cw_c1t_0 {p c1_top_0 m vss} {value 10f} {wire load}
    capa Cw_c1b_0 {p c1_bot_0 m vss} {value 70f} {wire load, met3 plate to substrate}
    capa Cw_c2t_0 {p c2_top_0 m vss} {value 10f} {wire load}
    capa Cw_c2b_0 {p c2_bot_0 m vss} {value 70f} {wire load, met3 plate to substrate}
    capa Cw_gs1_0 {p gate_s1_0 m vss} {value 5f} {wire load}
    capa Cw_gs2_0 {p gate_s2_0 m vss} {value 5f} {wire load}
    capa Cw_gs3_0 {p gate_s3_0 m vss} {value 5f} {wire load}
    capa Cw_gs46_0 {p gate_s46_0 m vss} {value 5f} {wire load}
    capa Cw_gs57_0 {p gate_s57_0 m vss} {value 5f} {wire load}
    capa Cw_gs8_0 {p gate_s8_0 m vss} {value 5f} {wire load}
    capa Cw_gs9_0 {p gate_s9_0 m vss} {value 5f} {wire load}
    pfet_01v8 Mph_p_1 {d phase_n_1 g ph1 s vring b vring} {W 0.42 L 0.35} {small load on the ring tap}
    nfet_01v8 Mph_n_1 {d phase_n_1 g ph1 s vss b vss} {W 0.42 L 0.35} {small load on the ring tap}
    nfet_g5v0d10v5 Mls_a_1 {d request_n_1 g ph1 s ls_stack_1 b vss} {W 1 L 0.5} {wins against the long pull-up at 1.3 V}
    nfet_g5v0d10v5 Mls_en_1 {d ls_stack_1 g run s vss b vss} {W 1 L 0.5} {as ls_a, cuts the request while run is low}
    nfet_g5v0d10v5 Mls_b_1 {d request_1 g phase_n_1 s vss b vss} {W 1 L 0.5} {wins against the long pull-up at 1.3 V}
    nfet_g5v0d10v5 Mls_rst_1 {d request_1 g run_n s vss b vss} {W 0.42 L 0.5} {static reset, minimum}
    pfet_g5v0d10v5 Mls_pa_1 {d request_n_1 g request_1 s vin b vin} {W 0.42 L 4} {long L, weak against the inputs}
    pfet_g5v0d10v5 Mls_pb_1 {d request_1 g request_n_1 s vin b vin} {W 0.42 L 4} {long L, weak against the inputs}
    pfet_g5v0d10v5 Mser_p1_1 {d ser_s1_1 g request_n_1 s vin b vin} {W 0.42 L 2} {long L, slow rise sets the dead time}
    pfet_g5v0d10v5 Mser_p2_1 {d ser_s2_1 g gate_s46_1 s ser_s1_1 b vin} {W 0.42 L 2} {long L, slow rise sets the dead time}
    pfet_g5v0d10v5 Mser_p3_1 {d series_1 g gate_s57_1 s ser_s2_1 b vin} {W 0.42 L 2} {long L, slow rise sets the dead time}
    nfet_g5v0d10v5 Mser_n1_1 {d series_1 g request_n_1 s vss b vss} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 Mser_n2_1 {d series_1 g gate_s46_1 s vss b vss} {W 0.42 L 0.5} {minimum, senses S4 and S6 gates}
    nfet_g5v0d10v5 Mser_n3_1 {d series_1 g gate_s57_1 s vss b vss} {W 0.42 L 0.5} {minimum, senses S5 and S7 gates}
    pfet_g5v0d10v5 Mpar_p1_1 {d par_s1_1 g request_1 s vin b vin} {W 0.42 L 2} {long L, slow rise sets the dead time}
    pfet_g5v0d10v5 Mpar_p2_1 {d par_s2_1 g run_n s par_s1_1 b vin} {W 0.42 L 2} {long L, slow rise sets the dead time}
    pfet_g5v0d10v5 Mpar_p3_1 {d par_s3_1 g gate_s3_1 s par_s2_1 b vin} {W 0.42 L 2} {long L, slow rise sets the dead time}
    pfet_g5v0d10v5 Mpar_p4_1 {d parallel_1 g gate_s8_1 s par_s3_1 b vin} {W 0.42 L 2} {long L, slow rise sets the dead time}
    nfet_g5v0d10v5 Mpar_n1_1 {d parallel_1 g request_1 s vss b vss} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 Mpar_n2_1 {d parallel_1 g run_n s vss b vss} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 Mpar_n3_1 {d parallel_1 g gate_s3_1 s vss b vss} {W 0.42 L 0.5} {minimum, senses S3 gate}
    nfet_g5v0d10v5 Mpar_n4_1 {d parallel_1 g gate_s8_1 s vss b vss} {W 0.42 L 0.5} {minimum, senses S8 gate}
    pfet_g5v0d10v5 Md1_p_1 {d gate_s1_1 g series_1 s vin b vin} {W 0.42 L 0.5} {minimum, S1 gate is small}
    nfet_g5v0d10v5 Md1_n_1 {d gate_s1_1 g series_1 s vss b vss} {W 0.42 L 0.5} {minimum, S1 gate is small}
    pfet_g5v0d10v5 Mdp_p_1 {d parallel_n_1 g parallel_1 s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 Mdp_n_1 {d parallel_n_1 g parallel_1 s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 Md57_p_1 {d gate_s57_1 g parallel_n_1 s vin b vin} {W 0.42 L 0.5} {minimum, two small gates}
    nfet_g5v0d10v5 Md57_n_1 {d gate_s57_1 g parallel_n_1 s vss b vss} {W 0.42 L 0.5} {minimum, two small gates}
    pfet_g5v0d10v5 Md2_pa_1 {d gate_s2_1 g series_1 s vin b vin} {W 0.42 L 0.5} {minimum NAND}
    pfet_g5v0d10v5 Md2_pb_1 {d gate_s2_1 g div3 s vin b vin} {W 0.42 L 0.5} {minimum NAND}
    nfet_g5v0d10v5 Md2_na_1 {d gate_s2_1 g series_1 s nand2_stack_1 b vss} {W 0.42 L 0.5} {minimum NAND}
    nfet_g5v0d10v5 Md2_nb_1 {d nand2_stack_1 g div3 s vss b vss} {W 0.42 L 0.5} {minimum NAND}
    pfet_g5v0d10v5 Md9_pa_1 {d gate_s9_1 g series_1 s vin b vin} {W 0.42 L 0.5} {minimum NAND}
    pfet_g5v0d10v5 Md9_pb_1 {d gate_s9_1 g div3_n s vin b vin} {W 0.42 L 0.5} {minimum NAND}
    nfet_g5v0d10v5 Md9_na_1 {d gate_s9_1 g series_1 s nand9_stack_1 b vss} {W 0.42 L 0.5} {minimum NAND}
    nfet_g5v0d10v5 Md9_nb_1 {d nand9_stack_1 g div3_n s vss b vss} {W 0.42 L 0.5} {minimum NAND}
    nfet_g5v0d10v5 Mb3_na_1 {d boot3_a_1 g series_1 s vss b vss} {W 0.42 L 0.5} {minimum, beats the long pull-up}
    nfet_g5v0d10v5 Mb3_nb_1 {d boot3_b_1 g gate_s1_1 s vss b vss} {W 0.42 L 0.5} {minimum, beats the long pull-up}
    pfet_g5v0d10v5 Mb3_pa_1 {d boot3_a_1 g boot3_b_1 s vboot b vboot} {W 0.42 L 2} {long L, weak latch}
    pfet_g5v0d10v5 Mb3_pb_1 {d boot3_b_1 g boot3_a_1 s vboot b vboot} {W 0.42 L 2} {long L, weak latch}
    pfet_g5v0d10v5 Mb3_po_1 {d gate_s3_1 g boot3_a_1 s vboot b vboot} {W 0.42 L 0.5} {minimum, switch gates are small}
    nfet_g5v0d10v5 Mb3_no_1 {d gate_s3_1 g boot3_a_1 s vss b vss} {W 0.42 L 0.5} {minimum, switch gates are small}
    nfet_g5v0d10v5 Mb46_na_1 {d boot46_a_1 g parallel_1 s vss b vss} {W 0.42 L 0.5} {minimum, beats the long pull-up}
    nfet_g5v0d10v5 Mb46_nb_1 {d boot46_b_1 g parallel_n_1 s vss b vss} {W 0.42 L 0.5} {minimum, beats the long pull-up}
    pfet_g5v0d10v5 Mb46_pa_1 {d boot46_a_1 g boot46_b_1 s vboot b vboot} {W 0.42 L 2} {long L, weak latch}
    pfet_g5v0d10v5 Mb46_pb_1 {d boot46_b_1 g boot46_a_1 s vboot b vboot} {W 0.42 L 2} {long L, weak latch}
    pfet_g5v0d10v5 Mb46_po_1 {d gate_s46_1 g boot46_a_1 s vboot b vboot} {W 0.42 L 0.5} {minimum, switch gates are small}
    nfet_g5v0d10v5 Mb46_no_1 {d gate_s46_1 g boot46_a_1 s vss b vss} {W 0.42 L 0.5} {minimum, switch gates are small}
    nfet_g5v0d10v5 Mb8_na_1 {d boot8_a_1 g series_1 s boot8_stack_1 b vss} {W 0.42 L 0.5} {minimum, beats the long pull-up}
    nfet_g5v0d10v5 Mb8_ns_1 {d boot8_stack_1 g div3_n s vss b vss} {W 0.42 L 0.5} {divide-by-two only}
    nfet_g5v0d10v5 Mb8_nb_1 {d boot8_b_1 g gate_s9_1 s vss b vss} {W 0.42 L 0.5} {minimum, beats the long pull-up}
    pfet_g5v0d10v5 Mb8_pa_1 {d boot8_a_1 g boot8_b_1 s vboot b vboot} {W 0.42 L 2} {long L, weak latch}
    pfet_g5v0d10v5 Mb8_pb_1 {d boot8_b_1 g boot8_a_1 s vboot b vboot} {W 0.42 L 2} {long L, weak latch}
    pfet_g5v0d10v5 Mb8_po_1 {d gate_s8_1 g boot8_a_1 s vboot b vboot} {W 0.42 L 0.5} {minimum, switch gates are small}
    nfet_g5v0d10v5 Mb8_no_1 {d gate_s8_1 g boot8_a_1 s vss b vss} {W 0.42 L 0.5} {minimum, switch gates are small}
    pfet_g5v0d10v5 MS1_1 {d c1_top_1 g gate_s1_1 s vin b vin} {W 1.5 L 0.5} {about 10 kOhm at 1.8 V}
    pfet_g5v0d10v5 MS2_1 {d c1_bot_1 g gate_s2_1 s c2_top_1 b vin} {W 2 L 0.5} {wider, body effect from the n-well on vin}
    nfet_g5v0d10v5 MS3_1 {d c2_bot_1 g gate_s3_1 s vout b vss} {W 0.6 L 0.5} {slightly wider, series current in both ratios}
    nfet_g5v0d10v5 MS4_1 {d c1_top_1 g gate_s46_1 s vout b vss} {W 0.5 L 0.5} {about 10 kOhm from vboot}
    nfet_g5v0d10v5 MS5_1 {d c1_bot_1 g gate_s57_1 s vss b vss} {W 0.5 L 0.5} {about 10 kOhm at 1.8 V}
    nfet_g5v0d10v5 MS6_1 {d c2_top_1 g gate_s46_1 s vout b vss} {W 0.5 L 0.5} {about 10 kOhm from vboot}
    nfet_g5v0d10v5 MS7_1 {d c2_bot_1 g gate_s57_1 s vss b vss} {W 0.5 L 0.5} {about 10 kOhm at 1.8 V}
    nfet_g5v0d10v5 MS8_1 {d c1_bot_1 g gate_s8_1 s vout b vss} {W 0.5 L 0.5} {about 10 kOhm from vboot}
    pfet_g5v0d10v5 MS9_1 {d c2_top_1 g gate_s9_1 s vin b vin} {W 1.5 L 0.5} {about 10 kOhm at 1.8 V}
    cap_mim_m3_1 C1_1 {top c1_top_1 bottom c1_bot_1} {W 31.5 L 31.5 mult 4} {8 pF}
    cap_mim_m3_1 C2_1 {top c2_top_1 bottom c2_bot_1} {W 31.5 L 31.5 mult 4} {8 pF}
    capa Cw_c1t_1 {p c1_top_1 m vss} {value 10f} {wire load}
    capa Cw_c1b_1 {p c1_bot_1 m vss} {value 70f} {wire load, met3 plate to substrate}
    capa Cw_c2t_1 {p c2_top_1 m vss} {value 10f} {wire load}
    capa Cw_c2b_1 {p c2_bot_1 m vss} {value 70f} {wire load, met3 plate to substrate}
    capa Cw_gs1_1 {p gate_s1_1 m vss} {value 5f} {wire load}
    capa Cw_gs2_1 {p gate_s2_1 m vss} {value 5f} {wire load}
    capa Cw_gs3_1 {p gate_s3_1 m vss} {value 5f} {wire load}
    capa Cw_gs46_1 {p gate_s46_1 m vss} {value 5f} {wire load}
    capa Cw_gs57_1 {p gate_s57_1 m vss} {value 5f} {wire load}
    capa Cw_gs8_1 {p gate_s8_1 m vss} {value 5f} {wire load}
    capa Cw_gs9_1 {p gate_s9_1 m vss} {value 5f} {wire load}
    pfet_01v8 Mph_p_2 {d phase_n_2 g ph2 s vring b vring} {W 0.42 L 0.35} {small load on the ring tap}
    nfet_01v8 Mph_n_2 {d phase_n_2 g ph2 s vss b vss} {W 0.42 L 0.35} {small load on the ring tap}
    nfet_g5v0d10v5 Mls_a_2 {d request_n_2 g ph2 s ls_stack_2 b vss} {W 1 L 0.5} {wins against the long pull-up at 1.3 V}
    nfet_g5v0d10v5 Mls_en_2 {d ls_stack_2 g run s vss b vss} {W 1 L 0.5} {as ls_a, cuts the request while run is low}
    nfet_g5v0d10v5 Mls_b_2 {d request_2 g phase_n_2 s vss b vss} {W 1 L 0.5} {wins against the long pull-up at 1.3 V}
    nfet_g5v0d10v5 Mls_rst_2 {d request_2 g run_n s vss b vss} {W 0.42 L 0.5} {static reset, minimum}
    pfet_g5v0d10v5 Mls_pa_2 {d request_n_2 g request_2 s vin b vin} {W 0.42 L 4} {long L, weak against the inputs}
    pfet_g5v0d10v5 Mls_pb_2 {d request_2 g request_n_2 s vin b vin} {W 0.42 L 4} {long L, weak against the inputs}
    pfet_g5v0d10v5 Mser_p1_2 {d ser_s1_2 g request_n_2 s vin b vin} {W 0.42 L 2} {long L, slow rise sets the dead time}
    pfet_g5v0d10v5 Mser_p2_2 {d ser_s2_2 g gate_s46_2 s ser_s1_2 b vin} {W 0.42 L 2} {long L, slow rise sets the dead time}
    pfet_g5v0d10v5 Mser_p3_2 {d series_2 g gate_s57_2 s ser_s2_2 b vin} {W 0.42 L 2} {long L, slow rise sets the dead time}
    nfet_g5v0d10v5 Mser_n1_2 {d series_2 g request_n_2 s vss b vss} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 Mser_n2_2 {d series_2 g gate_s46_2 s vss b vss} {W 0.42 L 0.5} {minimum, senses S4 and S6 gates}
    nfet_g5v0d10v5 Mser_n3_2 {d series_2 g gate_s57_2 s vss b vss} {W 0.42 L 0.5} {minimum, senses S5 and S7 gates}
    pfet_g5v0d10v5 Mpar_p1_2 {d par_s1_2 g request_2 s vin b vin} {W 0.42 L 2} {long L, slow rise sets the dead time}
    pfet_g5v0d10v5 Mpar_p2_2 {d par_s2_2 g run_n s par_s1_2 b vin} {W 0.42 L 2} {long L, slow rise sets the dead time}
    pfet_g5v0d10v5 Mpar_p3_2 {d par_s3_2 g gate_s3_2 s par_s2_2 b vin} {W 0.42 L 2} {long L, slow rise sets the dead time}
    pfet_g5v0d10v5 Mpar_p4_2 {d parallel_2 g gate_s8_2 s par_s3_2 b vin} {W 0.42 L 2} {long L, slow rise sets the dead time}
    nfet_g5v0d10v5 Mpar_n1_2 {d parallel_2 g request_2 s vss b vss} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 Mpar_n2_2 {d parallel_2 g run_n s vss b vss} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 Mpar_n3_2 {d parallel_2 g gate_s3_2 s vss b vss} {W 0.42 L 0.5} {minimum, senses S3 gate}
    nfet_g5v0d10v5 Mpar_n4_2 {d parallel_2 g gate_s8_2 s vss b vss} {W 0.42 L 0.5} {minimum, senses S8 gate}
    pfet_g5v0d10v5 Md1_p_2 {d gate_s1_2 g series_2 s vin b vin} {W 0.42 L 0.5} {minimum, S1 gate is small}
    nfet_g5v0d10v5 Md1_n_2 {d gate_s1_2 g series_2 s vss b vss} {W 0.42 L 0.5} {minimum, S1 gate is small}
    pfet_g5v0d10v5 Mdp_p_2 {d parallel_n_2 g parallel_2 s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 Mdp_n_2 {d parallel_n_2 g parallel_2 s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 Md57_p_2 {d gate_s57_2 g parallel_n_2 s vin b vin} {W 0.42 L 0.5} {minimum, two small gates}
    nfet_g5v0d10v5 Md57_n_2 {d gate_s57_2 g parallel_n_2 s vss b vss} {W 0.42 L 0.5} {minimum, two small gates}
    pfet_g5v0d10v5 Md2_pa_2 {d gate_s2_2 g series_2 s vin b vin} {W 0.42 L 0.5} {minimum NAND}
    pfet_g5v0d10v5 Md2_pb_2 {d gate_s2_2 g div3 s vin b vin} {W 0.42 L 0.5} {minimum NAND}
    nfet_g5v0d10v5 Md2_na_2 {d gate_s2_2 g series_2 s nand2_stack_2 b vss} {W 0.42 L 0.5} {minimum NAND}
    nfet_g5v0d10v5 Md2_nb_2 {d nand2_stack_2 g div3 s vss b vss} {W 0.42 L 0.5} {minimum NAND}
    pfet_g5v0d10v5 Md9_pa_2 {d gate_s9_2 g series_2 s vin b vin} {W 0.42 L 0.5} {minimum NAND}
    pfet_g5v0d10v5 Md9_pb_2 {d gate_s9_2 g div3_n s vin b vin} {W 0.42 L 0.5} {minimum NAND}
    nfet_g5v0d10v5 Md9_na_2 {d gate_s9_2 g series_2 s nand9_stack_2 b vss} {W 0.42 L 0.5} {minimum NAND}
    nfet_g5v0d10v5 Md9_nb_2 {d nand9_stack_2 g div3_n s vss b vss} {W 0.42 L 0.5} {minimum NAND}
    nfet_g5v0d10v5 Mb3_na_2 {d boot3_a_2 g series_2 s vss b vss} {W 0.42 L 0.5} {minimum, beats the long pull-up}
    nfet_g5v0d10v5 Mb3_nb_2 {d boot3_b_2 g gate_s1_2 s vss b vss} {W 0.42 L 0.5} {minimum, beats the long pull-up}
    pfet_g5v0d10v5 Mb3_pa_2 {d boot3_a_2 g boot3_b_2 s vboot b vboot} {W 0.42 L 2} {long L, weak latch}
    pfet_g5v0d10v5 Mb3_pb_2 {d boot3_b_2 g boot3_a_2 s vboot b vboot} {W 0.42 L 2} {long L, weak latch}
    pfet_g5v0d10v5 Mb3_po_2 {d gate_s3_2 g boot3_a_2 s vboot b vboot} {W 0.42 L 0.5} {minimum, switch gates are small}
    nfet_g5v0d10v5 Mb3_no_2 {d gate_s3_2 g boot3_a_2 s vss b vss} {W 0.42 L 0.5} {minimum, switch gates are small}
    nfet_g5v0d10v5 Mb46_na_2 {d boot46_a_2 g parallel_2 s vss b vss} {W 0.42 L 0.5} {minimum, beats the long pull-up}
    nfet_g5v0d10v5 Mb46_nb_2 {d boot46_b_2 g parallel_n_2 s vss b vss} {W 0.42 L 0.5} {minimum, beats the long pull-up}
    pfet_g5v0d10v5 Mb46_pa_2 {d boot46_a_2 g boot46_b_2 s vboot b vboot} {W 0.42 L 2} {long L, weak latch}
    pfet_g5v0d10v5 Mb46_pb_2 {d boot46_b_2 g boot46_a_2 s vboot b vboot} {W 0.42 L 2} {long L, weak latch}
    pfet_g5v0d10v5 Mb46_po_2 {d gate_s46_2 g boot46_a_2 s vboot b vboot} {W 0.42 L 0.5} {minimum, switch gates are small}
    nfet_g5v0d10v5 Mb46_no_2 {d gate_s46_2 g boot46_a_2 s vss b vss} {W 0.42 L 0.5} {minimum, switch gates are small}
    nfet_g5v0d10v5 Mb8_na_2 {d boot8_a_2 g series_2 s boot8_stack_2 b vss} {W 0.42 L 0.5} {minimum, beats the long pull-up}
    nfet_g5v0d10v5 Mb8_ns_2 {d boot8_stack_2 g div3_n s vss b vss} {W 0.42 L 0.5} {divide-by-two only}
    nfet_g5v0d10v5 Mb8_nb_2 {d boot8_b_2 g gate_s9_2 s vss b vss} {W 0.42 L 0.5} {minimum, beats the long pull-up}
    pfet_g5v0d10v5 Mb8_pa_2 {d boot8_a_2 g boot8_b_2 s vboot b vboot} {W 0.42 L 2} {long L, weak latch}
    pfet_g5v0d10v5 Mb8_pb_2 {d boot8_b_2 g boot8_a_2 s vboot b vboot} {W 0.42 L 2} {long L, weak latch}
    pfet_g5v0d10v5 Mb8_po_2 {d gate_s8_2 g boot8_a_2 s vboot b vboot} {W 0.42 L 0.5} {minimum, switch gates are small}
    nfet_g5v0d10v5 Mb8_no_2 {d gate_s8_2 g boot8_a_2 s vss b vss} {W 0.42 L 0.5} {minimum, switch gates are small}
    pfet_g5v0d10v5 MS1_2 {d c1_top_2 g gate_s1_2 s vin b vin} {W 1.5 L 0.5} {about 10 kOhm at 1.8 V}
    pfet_g5v0d10v5 MS2_2 {d c1_bot_2 g gate_s2_2 s c2_top_2 b vin} {W 2 L 0.5} {wider, body effect from the n-well on vin}
    nfet_g5v0d10v5 MS3_2 {d c2_bot_2 g gate_s3_2 s vout b vss} {W 0.6 L 0.5} {slightly wider, series current in both ratios}
    nfet_g5v0d10v5 MS4_2 {d c1_top_2 g gate_s46_2 s vout b vss} {W 0.5 L 0.5} {about 10 kOhm from vboot}
    nfet_g5v0d10v5 MS5_2 {d c1_bot_2 g gate_s57_2 s vss b vss} {W 0.5 L 0.5} {about 10 kOhm at 1.8 V}
    nfet_g5v0d10v5 MS6_2 {d c2_top_2 g gate_s46_2 s vout b vss} {W 0.5 L 0.5} {about 10 kOhm from vboot}
    nfet_g5v0d10v5 MS7_2 {d c2_bot_2 g gate_s57_2 s vss b vss} {W 0.5 L 0.5} {about 10 kOhm at 1.8 V}
    nfet_g5v0d10v5 MS8_2 {d c1_bot_2 g gate_s8_2 s vout b vss} {W 0.5 L 0.5} {about 10 kOhm from vboot}
    pfet_g5v0d10v5 MS9_2 {d c2_top_2 g gate_s9_2 s vin b vin} {W 1.5 L 0.5} {about 10 kOhm at 1.8 V}
    cap_mim_m3_1 C1_2 {top c1_top_2 bottom c1_bot_2} {W 31.5 L 31.5 mult 4} {8 pF}
    cap_mim_m3_1 C2_2 {top c2_top_2 bottom c2_bot_2} {W 31.5 L 31.5 mult 4} {8 pF}
    capa Cw_c1t_2 {p c1_top_2 m vss} {value 10f} {wire load}
    capa Cw_c1b_2 {p c1_bot_2 m vss} {value 70f} {wire load, met3 plate to substrate}
    capa Cw_c2t_2 {p c2_top_2 m vss} {value 10f} {wire load}
    capa Cw_c2b_2 {p c2_bot_2 m vss} {value 70f} {wire load, met3 plate to substrate}
    capa Cw_gs1_2 {p gate_s1_2 m vss} {value 5f} {wire load}
    capa Cw_gs2_2 {p gate_s2_2 m vss} {value 5f} {wire load}
    capa Cw_gs3_2 {p gate_s3_2 m vss} {value 5f} {wire load}
    capa Cw_gs46_2 {p gate_s46_2 m vss} {value 5f} {wire load}
    capa Cw_gs57_2 {p gate_s57_2 m vss} {value 5f} {wire load}
    capa Cw_gs8_2 {p gate_s8_2 m vss} {value 5f} {wire load}
    capa Cw_gs9_2 {p gate_s9_2 m vss} {value 5f} {wire load}
    pfet_g5v0d10v5 Mpd_pa {d pump_bot_a g request_0 s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 Mpd_na {d pump_bot_a g request_0 s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 Mpd_pb {d pump_bot_b g request_n_0 s vin b vin} {W 0.42 L 0.5} {minimum}
    nfet_g5v0d10v5 Mpd_nb {d pump_bot_b g request_n_0 s vss b vss} {W 0.42 L 0.5} {minimum}
    cap_mim_m3_1 Cpa {top pump_top_a bottom pump_bot_a} {W 22.4 L 22.4} {1 pF, droop about 0.3 V at full load}
    cap_mim_m3_1 Cpb {top pump_top_b bottom pump_bot_b} {W 22.4 L 22.4} {1 pF, droop about 0.3 V at full load}
    nfet_g5v0d10v5 Mpc_a {d pump_top_a g pump_top_b s vout b vss} {W 0.42 L 0.5} {refills from vout, gate at vin above it}
    nfet_g5v0d10v5 Mpc_b {d pump_top_b g pump_top_a s vout b vss} {W 0.42 L 0.5} {refills from vout, gate at vin above it}
    pfet_g5v0d10v5 Mpt_a {d vboot g pump_top_b s pump_top_a b vboot} {W 0.42 L 0.5} {transfer, n-well on vboot}
    pfet_g5v0d10v5 Mpt_b {d vboot g pump_top_a s pump_top_b b vboot} {W 0.42 L 0.5} {transfer, n-well on vboot}
    nfet_g5v0d10v5 Mps_a {d pump_top_a g pump_bot_b s vout b vss} {W 0.42 L 0.5} {minimum, fixes the pump state while the clock rests}
    nfet_g5v0d10v5 Mps_b {d pump_top_b g pump_bot_a s vout b vss} {W 0.42 L 0.5} {minimum, fixes the pump state while the clock rests}
    pfet_g5v0d10v5 Mpre {d vboot g vboot s vin b vboot} {W 0.42 L 0.5} {precharge to vin at power-up}
    cap_mim_m3_1 Cboot {top vboot bottom vss} {W 31.5 L 31.5} {2 pF hold}
    capa Cw_pba {p pump_bot_a m vss} {value 10f} {wire load}
    capa Cw_pbb {p pump_bot_b m vss} {value 10f} {wire load}
}
