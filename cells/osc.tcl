title {osc: frequency control, skip and sag comparators, starved ring on a limited rail}
port vin inout
port vss inout
port vbn in
port vbp in
port vref in
port tap_osc in
port tap_skip in
port tap_sag in
port run in
port ctl out
port vring out
port ph0 out
port ph1 out
port ph2 out
group {ALL} {
    pfet_g5v0d10v5 Mrun_inv_p {d run_n g run s vin b vin} {W 1 L 1} {static logic, minimum}
    nfet_g5v0d10v5 Mrun_inv_n {d run_n g run s vss b vss} {W 1 L 1} {static logic, minimum}
    pfet_g5v0d10v5 Mrun_ring_p {d run_ring_n g run s vring b vring} {W 1 L 0.5} {thick gate takes run at vin}
    nfet_g5v0d10v5 Mrun_ring_n {d run_ring_n g run s vss b vss} {W 1 L 0.5} {thick gate takes run at vin}
    pfet_01v8 Mrun_ring_inv_p {d run_ring g run_ring_n s vring b vring} {W 0.42 L 0.5} {minimum}
    nfet_01v8 Mrun_ring_inv_n {d run_ring g run_ring_n s vss b vss} {W 0.42 L 0.5} {minimum}
    pfet_g5v0d10v5 Mrail_src {d rail_gate g vbp s vin b vin} {W 1 L 4} {one p-unit into the stack}
    pfet_01v8 Mrail_p {d rail_mid g rail_mid s rail_gate b rail_gate} {W 0.42 L 16} {own well, long L sets the level}
    nfet_01v8 Mrail_n {d rail_mid g rail_mid s vss b vss} {W 0.42 L 16} {long L sets the level}
    nfet_05v0_nvt Mrail_follow {d vin g rail_gate s vring b vss} {W 10 L 1} {wide native, small drop at the top rate}
    cap_mim_m3_1 Crail_gate {top rail_gate bottom vss} {W 10 L 10} {0.2 pF, holds the follower gate}
    cap_mim_m3_1 Cring {top vring bottom vss} {W 40 L 40} {3.2 pF decoupling, a few mV per edge}
    pfet_g5v0d10v5 Mota_tail {d ota_tail_src g vbp s vin b vin} {W 1 L 4 mult 6} {six p-units, gm for the loop bandwidth at 1.8 V in}
    pfet_g5v0d10v5 Mota_run {d ota_tail g run_n s ota_tail_src b vin} {W 2 L 1} {tail switch}
    pfet_g5v0d10v5 Mota_ref {d ota_mirror g vref s ota_tail b ota_tail} {W 8 L 4 nf 2} {large area for offset}
    pfet_g5v0d10v5 Mota_fb {d ota_up g tap_osc s ota_tail b ota_tail} {W 8 L 4 nf 2} {large area for offset}
    nfet_01v8 Mota_mirror_in {d ota_mirror g ota_mirror s vss b vss} {W 2 L 8} {thin, diode near the ctl range; drains stay below the tail}
    nfet_01v8 Mota_mirror_out {d ctl g ota_mirror s vss b vss} {W 2 L 8} {thin, long L}
    nfet_05v0_nvt Mtop_limit {d ota_up g top_gate s ctl b vss} {W 1 L 1} {native follower, the pull-up fades at the top level}
    res_xhigh_po Rzero {p ctl m int_mid b vss} {W 0.35 L 1336} {10 MOhm, zero near the output pole}
    cap_mim_m3_1 Cint {top int_mid bottom vss} {W 32 L 32} {2 pF integrator}
    cap_mim_m3_1 Cctl {top ctl bottom vss} {W 7 L 7} {0.1 pF, filters the edge ripple above the crossover}
    nfet_05v0_nvt Mvi {d vi_drain g ctl s vi_src b vss} {W 0.42 L 8 mult 4} {four native units, off with ctl at 0 V}
    res_xhigh_po Rvi {p vi_src m vss b vss} {W 0.35 L 668} {5 MOhm, about 0.1 uA/V}
    nfet_05v0_nvt Mvi_run {d vi_mid g run s vi_drain b vss} {W 1 L 1} {native, no drop at 1.8 V in; off while run is low}
    nfet_05v0_nvt Mvi_nosag {d pbias g sag_n s vi_mid b vss} {W 1 L 1} {native, passes with a ring-level gate; sag replaces the control current}
    pfet_g5v0d10v5 Mtop_ref {d top_gate g vbp s vin b vin} {W 1 L 4 mult 2} {two p-units through both replicas}
    nfet_05v0_nvt Mtop_copy {d top_gate g top_gate s top_level b vss} {W 1 L 1} {replica of the pull-up follower}
    nfet_05v0_nvt Mtop_unit {d top_level g top_level s top_src b vss} {W 0.42 L 8} {replica of one V-to-I unit}
    res_xhigh_po Rtop {p top_src m vss b vss} {W 0.35 L 2672} {four times Rvi, so the same drop at a quarter of the current}
    cap_mim_m3_1 Ctop {top top_gate bottom vss} {W 10 L 10} {0.2 pF holds the clamp gate}
    pfet_g5v0d10v5 Mskip_tail {d skip_tail g vbp s vin b vin} {W 1 L 4 mult 6} {six p-units, decides within one edge}
    pfet_g5v0d10v5 Mskip_tap {d skip_out g tap_skip s skip_tail b skip_tail} {W 4 L 2} {moderate area, little load on the tap}
    pfet_g5v0d10v5 Mskip_ref {d skip_mirror g vref s skip_tail b skip_tail} {W 4 L 2} {moderate area, little load on vref}
    nfet_01v8 Mskip_mirror_in {d skip_mirror g skip_mirror s vss b vss} {W 0.5 L 1} {thin mirror, drains stay below the tail}
    nfet_01v8 Mskip_mirror_out {d skip_out g skip_mirror s vss b vss} {W 0.5 L 1} {short, little capacitance}
    res_xhigh_po Rskip {p skip_out m skip_mirror b vss} {W 0.35 L 1336} {10 MOhm, the first stage never saturates}
    nfet_01v8 Mskip_gain {d skip_hi g skip_out s vss b vss} {W 0.5 L 1 mult 2} {two mirror units, trips at balance}
    nfet_01v8 Mskip_copy {d skip_load g skip_mirror s vss b vss} {W 0.5 L 1 mult 2} {twice the mirror current}
    pfet_01v8 Mskip_load_diode {d skip_load g skip_load s vring b vring} {W 0.42 L 1} {returns the copy to the second stage}
    pfet_01v8 Mskip_load {d skip_hi g skip_load s vring b vring} {W 0.42 L 1} {load equals the copy}
    pfet_01v8 Mskip_st_p1 {d skip_st_p g skip_hi s vring b vring} {W 0.42 L 0.5} {trigger, full-swing skip_n}
    pfet_01v8 Mskip_st_p2 {d skip_n g skip_hi s skip_st_p b vring} {W 0.42 L 0.5} {trigger}
    pfet_01v8 Mskip_st_pf {d vss g skip_n s skip_st_p b vring} {W 0.42 L 0.5} {trigger feedback}
    nfet_01v8 Mskip_st_n2 {d skip_n g skip_hi s skip_st_n b vss} {W 0.42 L 0.5} {trigger}
    nfet_01v8 Mskip_st_n1 {d skip_st_n g skip_hi s vss b vss} {W 0.42 L 0.5} {trigger}
    nfet_01v8 Mskip_st_nf {d vring g skip_n s skip_st_n b vss} {W 0.42 L 0.5} {trigger feedback}
    pfet_g5v0d10v5 Msag_tail {d sag_tail g vbp s vin b vin} {W 1 L 4 mult 6} {six p-units, decides within one edge}
    pfet_g5v0d10v5 Msag_tap {d sag_mirror g tap_sag s sag_tail b sag_tail} {W 4 L 2} {moderate area, little load on the tap}
    pfet_g5v0d10v5 Msag_ref {d sag_out g vref s sag_tail b sag_tail} {W 4 L 2} {moderate area, little load on vref}
    nfet_01v8 Msag_mirror_in {d sag_mirror g sag_mirror s vss b vss} {W 0.5 L 1} {thin mirror, drains stay below the tail}
    nfet_01v8 Msag_mirror_out {d sag_out g sag_mirror s vss b vss} {W 0.5 L 1} {short, little capacitance}
    res_xhigh_po Rsag {p sag_out m sag_mirror b vss} {W 0.35 L 1336} {10 MOhm, the first stage never saturates}
    nfet_01v8 Msag_gain {d sag_hi g sag_out s vss b vss} {W 0.5 L 1 mult 2} {two mirror units, trips at balance}
    nfet_01v8 Msag_copy {d sag_load g sag_mirror s vss b vss} {W 0.5 L 1 mult 2} {twice the mirror current}
    pfet_01v8 Msag_load_diode {d sag_load g sag_load s vring b vring} {W 0.42 L 1} {returns the copy to the second stage}
    pfet_01v8 Msag_load {d sag_hi g sag_load s vring b vring} {W 0.42 L 1} {load equals the copy}
    pfet_01v8 Msag_st_p1 {d sag_st_p g sag_hi s vring b vring} {W 0.42 L 0.5} {trigger, full-swing sag_n}
    pfet_01v8 Msag_st_p2 {d sag_n g sag_hi s sag_st_p b vring} {W 0.42 L 0.5} {trigger}
    pfet_01v8 Msag_st_pf {d vss g sag_n s sag_st_p b vring} {W 0.42 L 0.5} {trigger feedback}
    nfet_01v8 Msag_st_n2 {d sag_n g sag_hi s sag_st_n b vss} {W 0.42 L 0.5} {trigger}
    nfet_01v8 Msag_st_n1 {d sag_st_n g sag_hi s vss b vss} {W 0.42 L 0.5} {trigger}
    nfet_01v8 Msag_st_nf {d vring g sag_n s sag_st_n b vss} {W 0.42 L 0.5} {trigger feedback}
    pfet_01v8 Msag_buf_p {d sag g sag_n s vring b vring} {W 0.42 L 0.5} {drives one switch gate}
    nfet_01v8 Msag_buf_n {d sag g sag_n s vss b vss} {W 0.42 L 0.5} {drives one switch gate}
    pfet_g5v0d10v5 Mbias_diode {d pbias g pbias s vin b vin} {W 1 L 4 mult 4} {four units, ring gets a quarter}
    pfet_g5v0d10v5 Mbias_copy {d nbias g pbias s vin b vin} {W 1 L 4} {one unit to the n line}
    nfet_01v8 Mbias_n {d nbias g nbias s vss b vss} {W 0.5 L 1} {same W/L as the n starving devices}
    nfet_01v8 Mbias_pcopy {d pstarve g nbias s vss b vss} {W 0.5 L 1} {one unit to the p line}
    pfet_01v8 Mbias_p {d pstarve g pstarve s vring b vring} {W 0.5 L 1} {same W/L as the p starving devices}
    nfet_g5v0d10v5 Mfloor1 {d pbias g vbn s floor_a b vss} {W 1 L 4} {two n-units in series, 5 nA floor}
    nfet_g5v0d10v5 Mfloor2 {d floor_a g vbn s vss b vss} {W 1 L 4} {two n-units in series, 5 nA floor}
    nfet_g5v0d10v5 Msag_on {d pbias g sag s sag_sink b vss} {W 1 L 1} {switch}
    nfet_g5v0d10v5 Msag_units {d sag_sink g vbn s vss b vss} {W 1 L 4 mult 8} {eight n-units, 1.5 MHz}
    pfet_01v8 Ms0_ps {d s0_a g pstarve s vring b vring} {W 0.5 L 1} {starving, matches the bias device}
    pfet_01v8 Ms0_p {d node0 g ph2 s s0_a b vring} {W 0.42 L 0.5} {L=0.5 keeps hot leakage low}
    pfet_01v8 Ms0_run_p {d node0 g run_ring s vring b vring} {W 0.42 L 0.5} {start device, defined state}
    nfet_01v8 Ms0_n {d node0 g ph2 s s0_b b vss} {W 0.42 L 0.15} {minimum}
    nfet_01v8 Ms0_run_n {d s0_b g run_ring s s0_c b vss} {W 0.42 L 0.15} {minimum}
    nfet_01v8 Ms0_ns {d s0_c g nbias s vss b vss} {W 0.5 L 1} {starving, matches the bias device}
    pfet_01v8 Ms1_ps {d s1_a g pstarve s vring b vring} {W 0.5 L 1} {starving, matches the bias device}
    pfet_01v8 Ms1_p {d node1 g ph0 s s1_a b vring} {W 0.42 L 0.5} {L=0.5 keeps hot leakage low}
    nfet_01v8 Ms1_n {d node1 g ph0 s s1_b b vss} {W 0.42 L 0.15} {minimum}
    nfet_01v8 Ms1_ns {d s1_b g nbias s vss b vss} {W 0.5 L 1} {starving, matches the bias device}
    pfet_01v8 Ms2_ps {d s2_a g pstarve s vring b vring} {W 0.5 L 1} {starving, matches the bias device}
    pfet_01v8 Ms2_p {d node2 g ph1 s s2_a b vring} {W 0.42 L 0.5} {L=0.5 keeps hot leakage low}
    nfet_01v8 Ms2_n {d node2 g ph1 s s2_b b vss} {W 0.42 L 0.15} {minimum}
    nfet_01v8 Ms2_ns {d s2_b g nbias s vss b vss} {W 0.5 L 1} {starving, matches the bias device}
    pfet_01v8 Mhold_p1 {d hold_a g skip_n s vring b vring} {W 0.84 L 0.5} {series pair, twice the width}
    pfet_01v8 Mhold_p2 {d hold g run_ring_n s hold_a b vring} {W 0.84 L 0.5} {series pair, twice the width}
    nfet_01v8 Mhold_n1 {d hold g skip_n s vss b vss} {W 0.42 L 0.5} {minimum}
    nfet_01v8 Mhold_n2 {d hold g run_ring_n s vss b vss} {W 0.42 L 0.5} {keeps the latches open while run is low}
    pfet_01v8 Mhold_inv_p {d hold_n g hold s vring b vring} {W 0.84 L 0.5} {drives three latches}
    nfet_01v8 Mhold_inv_n {d hold_n g hold s vss b vss} {W 0.42 L 0.5} {drives three latches}
    pfet_01v8 Ml0_ps {d l0_ps g pstarve s vring b vring} {W 0.5 L 1 mult 4} {four units, faster than the stage}
    pfet_01v8 Ml0_pd {d l0_pa g node0 s l0_ps b vring} {W 0.42 L 0.5} {L=0.5 keeps hot leakage low}
    pfet_01v8 Ml0_ph {d l0_y g hold s l0_pa b vring} {W 0.42 L 0.5} {L=0.5 keeps hot leakage low}
    nfet_01v8 Ml0_nh {d l0_y g hold_n s l0_na b vss} {W 0.42 L 0.15} {minimum}
    nfet_01v8 Ml0_nd {d l0_na g node0 s l0_ns b vss} {W 0.42 L 0.15} {minimum}
    nfet_01v8 Ml0_ns {d l0_ns g nbias s vss b vss} {W 0.5 L 1 mult 4} {four units, faster than the stage}
    pfet_01v8 Ml0_op {d ph0 g l0_y s vring b vring} {W 0.84 L 0.5} {drives 10 fF and the next stage}
    nfet_01v8 Ml0_on {d ph0 g l0_y s vss b vss} {W 0.42 L 0.5} {drives 10 fF and the next stage}
    pfet_01v8 Ml0_fp1 {d l0_fa g ph0 s vring b vring} {W 0.42 L 0.5} {keeper}
    pfet_01v8 Ml0_fp2 {d l0_y g hold_n s l0_fa b vring} {W 0.42 L 0.5} {keeper}
    nfet_01v8 Ml0_fn2 {d l0_y g hold s l0_fb b vss} {W 0.42 L 0.15} {keeper}
    nfet_01v8 Ml0_fn1 {d l0_fb g ph0 s vss b vss} {W 0.42 L 0.15} {keeper}
    pfet_01v8 Ml1_ps {d l1_ps g pstarve s vring b vring} {W 0.5 L 1 mult 4} {four units, faster than the stage}
    pfet_01v8 Ml1_pd {d l1_pa g node1 s l1_ps b vring} {W 0.42 L 0.5} {L=0.5 keeps hot leakage low}
    pfet_01v8 Ml1_ph {d l1_y g hold s l1_pa b vring} {W 0.42 L 0.5} {L=0.5 keeps hot leakage low}
    nfet_01v8 Ml1_nh {d l1_y g hold_n s l1_na b vss} {W 0.42 L 0.15} {minimum}
    nfet_01v8 Ml1_nd {d l1_na g node1 s l1_ns b vss} {W 0.42 L 0.15} {minimum}
    nfet_01v8 Ml1_ns {d l1_ns g nbias s vss b vss} {W 0.5 L 1 mult 4} {four units, faster than the stage}
    pfet_01v8 Ml1_op {d ph1 g l1_y s vring b vring} {W 0.84 L 0.5} {drives 10 fF and the next stage}
    nfet_01v8 Ml1_on {d ph1 g l1_y s vss b vss} {W 0.42 L 0.5} {drives 10 fF and the next stage}
    pfet_01v8 Ml1_fp1 {d l1_fa g ph1 s vring b vring} {W 0.42 L 0.5} {keeper}
    pfet_01v8 Ml1_fp2 {d l1_y g hold_n s l1_fa b vring} {W 0.42 L 0.5} {keeper}
    nfet_01v8 Ml1_fn2 {d l1_y g hold s l1_fb b vss} {W 0.42 L 0.15} {keeper}
    nfet_01v8 Ml1_fn1 {d l1_fb g ph1 s vss b vss} {W 0.42 L 0.15} {keeper}
    pfet_01v8 Ml2_ps {d l2_ps g pstarve s vring b vring} {W 0.5 L 1 mult 4} {four units, faster than the stage}
    pfet_01v8 Ml2_pd {d l2_pa g node2 s l2_ps b vring} {W 0.42 L 0.5} {L=0.5 keeps hot leakage low}
    pfet_01v8 Ml2_ph {d l2_y g hold s l2_pa b vring} {W 0.42 L 0.5} {L=0.5 keeps hot leakage low}
    nfet_01v8 Ml2_nh {d l2_y g hold_n s l2_na b vss} {W 0.42 L 0.15} {minimum}
    nfet_01v8 Ml2_nd {d l2_na g node2 s l2_ns b vss} {W 0.42 L 0.15} {minimum}
    nfet_01v8 Ml2_ns {d l2_ns g nbias s vss b vss} {W 0.5 L 1 mult 4} {four units, faster than the stage}
    pfet_01v8 Ml2_op {d ph2 g l2_y s vring b vring} {W 0.84 L 0.5} {drives 10 fF and the next stage}
    nfet_01v8 Ml2_on {d ph2 g l2_y s vss b vss} {W 0.42 L 0.5} {drives 10 fF and the next stage}
    pfet_01v8 Ml2_fp1 {d l2_fa g ph2 s vring b vring} {W 0.42 L 0.5} {keeper}
    pfet_01v8 Ml2_fp2 {d l2_y g hold_n s l2_fa b vring} {W 0.42 L 0.5} {keeper}
    nfet_01v8 Ml2_fn2 {d l2_y g hold s l2_fb b vss} {W 0.42 L 0.15} {keeper}
    nfet_01v8 Ml2_fn1 {d l2_fb g ph2 s vss b vss} {W 0.42 L 0.15} {keeper}
}
