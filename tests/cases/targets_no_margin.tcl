# ==============================================================================
# targets_no_margin.tcl    Targets without the phase margin row
# ==============================================================================
limits          signoff/lvds_tx.limits.toml
proof           sizing/proof.limits.toml

# ------------------------------------------------------------------------------
# Bias and output
# ------------------------------------------------------------------------------
ibias_ua        100
vref_v          1.2
vod_mv          350
load_ohm        100

# ------------------------------------------------------------------------------
# Load on the pins
# ------------------------------------------------------------------------------
# Pad and ESD load that the first cut was simulated with, on each pin
pin_pf          2

# Lumped line
line {
    near_pf         0.85
    series_nh       5
    far_pf          0.85
    far_load_ohm    100
}

loop_load       terminated

# ------------------------------------------------------------------------------
# Design margins
# ------------------------------------------------------------------------------
margin {
    vod                 25
    vcm                 0.1
    loop_gain           10
    zdiff               1000
    isupply             1
    vod_mc              25
    vcm_mc              0.1
    phase_margin_mc     5
    ring_vcm_low        0.05
    ring_vcm_high       0.05
    isupply_switching   1
}
rules {
    tail_share 0.5  top_share 0.25  saturation_v 0.1  early_v 10  switch_triode 0.5
    sense_w_um 1  sense_error_pct 0.25  sense_error_max_pct 1  pole_ratio 10
    gate_edge_ps 150  gate_cross 0.3  fanout 4
    pair_gm_id 15  miller_unit_um 25.6  zero_ratio 10
}
