# ==============================================================================
# lvds_tx.sizes.tcl    Device sizes of the LVDS driver lvds_tx
# ==============================================================================
# Hand-written. The output stage, the CMFB amplifier and the predriver keep
# their first-cut sizes. The Miller capacitor is two units, sized for the loop
# with the PMOS switch bulks on ptop. The sizing engine writes this file in the
# same form once it lands.
#
# The file is a plain Tcl dict read as data, never sourced. Widths and lengths
# are in um, finger_w is the width of one finger, and a resistor or capacitor
# entry gives one drawn unit. Each device named twice in the netlist (switch
# pair, OTA pair and load, sense pair) is one entry drawn twice.

# ------------------------------------------------------------------------------
# Output stage
# ------------------------------------------------------------------------------
bias_diode      {type sg13_hv_nmos  finger_w 10.0   l 1.0    fingers 1}
tail            {type sg13_hv_nmos  finger_w 10.0   l 1.0    fingers 35}
top             {type sg13_hv_pmos  finger_w 10.0   l 0.5    fingers 60}
switch_p        {type sg13_hv_pmos  finger_w 10.0   l 0.4    fingers 20}
switch_n        {type sg13_hv_nmos  finger_w 10.0   l 0.45   fingers 10}

# ------------------------------------------------------------------------------
# CMFB amplifier and compensation
# ------------------------------------------------------------------------------
ota_tail        {type sg13_hv_nmos  finger_w 1.0    l 1.0    fingers 1}
ota_pair        {type sg13_hv_nmos  finger_w 10.0   l 1.0    fingers 2}
ota_load        {type sg13_hv_pmos  finger_w 0.86   l 0.5    fingers 1}
sense           {type rhigh         w 1.0           l 14.0}
miller          {type cap_cmim      w 25.6          l 25.6   units 2}

# ------------------------------------------------------------------------------
# Predriver
# ------------------------------------------------------------------------------
# Each of the four chains is a first inverter and a skewed last inverter. The
# chains to the PMOS switch gates pull down hard so that those gates cross low,
# and the chains to the NMOS switch gates pull up hard so that those cross high.
pre_first_n     {type sg13_hv_nmos  finger_w 2.0    l 0.45   fingers 1}
pre_first_p     {type sg13_hv_pmos  finger_w 4.0    l 0.4    fingers 1}
pre_pgate_n     {type sg13_hv_nmos  finger_w 5.0    l 0.45   fingers 4}
pre_pgate_p     {type sg13_hv_pmos  finger_w 5.0    l 0.4    fingers 2}
pre_ngate_n     {type sg13_hv_nmos  finger_w 5.0    l 0.45   fingers 1}
pre_ngate_p     {type sg13_hv_pmos  finger_w 5.0    l 0.4    fingers 6}
