# ==============================================================================
# sweep.tcl    Predriver rules of the layout sweep
# ==============================================================================
# Each set changes only the three predriver rules of spec/lvds_tx.tcl. The
# first sets step one rule at a time from the committed rules, and the last
# eight are the corners of the range.

# name                 gate_edge_ps  gate_cross  fanout
nominal                150           0.3         4
edge_100               100           0.3         4
edge_200               200           0.3         4
edge_250               250           0.3         4
cross_020              150           0.2         4
cross_025              150           0.25        4
cross_035              150           0.35        4
cross_040              150           0.4         4
fanout_3               150           0.3         3
fanout_5               150           0.3         5
edge_200_cross_020     200           0.2         4
edge_250_cross_021     250           0.21        4
corner_100_020_3       100           0.2         3
corner_100_020_5       100           0.2         5
corner_100_040_3       100           0.4         3
corner_100_040_5       100           0.4         5
corner_250_020_3       250           0.2         3
corner_250_020_5       250           0.2         5
corner_250_040_3       250           0.4         3
corner_250_040_5       250           0.4         5
