* ==============================================================================
* serializer.sp    PRBS7 serializer co-simulated through d_cosim
* ==============================================================================

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------
* The first rising edge, at half a UI, falls in the reset, so bit k stands on
* the outputs from (k + 0.5) UI to (k + 1.5) UI. The bridges' delays are cut
* from their 1 ns default to 1 ps to keep the bits on that grid.
vclock  clock    0  pulse(0 {vdd} {ui_ns*0.5n} 10p 10p {ui_ns*0.5n-10p} {ui_ns*1n})

* The reset is drawn active low because Newton's first guess and source
* stepping put the analog node near 0 V. Drawn active high, every operating
* point at -40 C on the extracted block ended in ngspice's transient fallback,
* most likely as those iterations read no reset and the start below let
* data_n fall.
vreset  reset_n  0  pwl(0 0 {ui_ns*1n} 0 {ui_ns*1n+10p} {vdd})

aclock [clock reset_n] [clock_d reset_n_d] serializer_in
areset reset_n_d reset_d reset_inverter
.model serializer_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model reset_inverter d_inverter rise_delay=1p fall_delay=1p

* ------------------------------------------------------------------------------
* Verilator model
* ------------------------------------------------------------------------------
aprbs7 [clock_d reset_d] [data_d data_n_d] serializer_prbs7
.model serializer_prbs7 d_cosim simulation="$ROOT/build/digital/prbs7.so" delay=1p

* ------------------------------------------------------------------------------
* Start
* ------------------------------------------------------------------------------
* d_cosim holds both outputs low at the operating point, which turns on both
* PMOS switches of a driver and rails its CMFB for some 80 ns. data_n is held
* high while reset is on and data still low, which holds at the operating
* point alone, and data passes a buffer of the same delay. A source in series
* with the bridge did the same but slowed the extracted block over fourfold.
astart_low  data_d  data_low_d  start_inverter
astart      [reset_d data_low_d]  start_d  start_and
adata_n     [data_n_d start_d]  data_n_held_d  start_or
adata_delay data_d  data_held_d  start_buffer
.model start_inverter d_inverter rise_delay=1p fall_delay=1p
.model start_and      d_and      rise_delay=1p fall_delay=1p
.model start_or       d_or       rise_delay=1p fall_delay=1p
.model start_buffer   d_buffer   rise_delay=1p fall_delay=1p

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* The bridges' default 1 ns edge would hide the predriver, so both edges come
* from tedge_ns.
adata [data_held_d data_n_held_d] [data data_n] serializer_out
.model serializer_out dac_bridge out_low=0 out_high={vdd} t_rise={tedge_ns*1n} t_fall={tedge_ns*1n}
