# ==============================================================================
# targets_order_narrow_first.tcl    Targets against two vod rows, narrower vod row first
# ==============================================================================
limits          tests/cases/toml/limits_order_narrow_first.toml
proof           sizing/proof.limits.toml
ibias_ua        100
vref_v          1.2
vod_mv          350
load_ohm        100
pin_pf          2
line            {near_pf 0.85  series_nh 5  far_pf 0.85  far_load_ohm 100}
margin {
    vod_wide    25
    vod_narrow  25
    vcm         0.1
    isupply     1
}
