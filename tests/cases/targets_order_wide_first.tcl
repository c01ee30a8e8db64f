# ==============================================================================
# targets_order_wide_first.tcl    Targets against two vod rows, wider vod row first
# ==============================================================================
limits          tests/cases/toml/limits_order_wide_first.toml
proof           sizing/proof.limits.toml
ibias_ua        100
vref_v          1.2
vod_mv          350
load_ohm        100
pin_pf          2
line            {near_pf 0.85  series_nh 5  far_pf 0.85  far_load_ohm 100}
loop_load       terminated
margin {
    vod_wide    25
    vod_narrow  25
    vcm         0.1
    isupply     1
}
rules {
    tail_share 0.5  top_share 0.25  saturation_v 0.1  early_v 10  switch_triode 0.5
    sense_w_um 1  sense_error_pct 0.25  sense_error_max_pct 1  pole_ratio 10
    gate_edge_ps 150  gate_cross 0.3  fanout 4
    pair_gm_id 15  miller_unit_um 25.6  zero_ratio 10
}
