# ==============================================================================
# lvds_tx.tcl    Design targets of the LVDS driver lvds_tx
# ==============================================================================
# The file is a plain Tcl dict read as data, never sourced. Paths are relative
# to the project root, and each margin is in the unit of its row.

# ------------------------------------------------------------------------------
# Specification tables
# ------------------------------------------------------------------------------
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

# ------------------------------------------------------------------------------
# Load inside the CMFB loop
# ------------------------------------------------------------------------------
# The CMFB amplifier and the compensation are sized with the 100 ohm and the
# line inside the loop. open gives those two steps the pins with their own
# capacitance only, and every other step keeps the terminated driver.
loop_load       terminated

# ------------------------------------------------------------------------------
# Design margins
# ------------------------------------------------------------------------------
margin {
    vod                 25
    vcm                 0.1
    loop_gain           10
    phase_margin        5
    zdiff               1000
    isupply             1
    vod_mc              25
    vcm_mc              0.1
    phase_margin_mc     5
    ring_vcm_low        0.05
    ring_vcm_high       0.05
    isupply_switching   1
}

# ------------------------------------------------------------------------------
# Sizing rules
# ------------------------------------------------------------------------------
# The PMOS switch is the weaker device of the upper path, so the top source
# takes the smaller share of it, which also keeps the top's gm, the second
# stage of the CMFB loop, near that of the first cut.
rules {
    tail_share              0.5
    top_share               0.25
    saturation_v            0.1
    early_v                 10
    switch_triode           0.3
    sense_w_um              1
    sense_error_pct         0.25
    sense_error_max_pct     1
    pole_ratio              10
    gate_edge_ps            150
    gate_cross              0.3
    fanout                  4
    pair_gm_id              15
    miller_unit_um          25.6
    zero_ratio              10
}
