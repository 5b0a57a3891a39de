# ----------------------------------------------------------------------------
# hinro_ctrl.sdc - timing constraints of the gain controller
# ----------------------------------------------------------------------------

current_design hinro_ctrl

# ---- Clock -----------------------------------------------------------------

# ck is phi1 buffered, high for the first 47 ns of each period
create_clock -name ck -period 100.0 -waveform {0.0 47.0} [get_ports ck]
set_input_transition 0.5 [get_ports ck]

# ---- Derates ---------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Asynchronous pins -----------------------------------------------------

set async_pins [get_ports {g[*] rst_n}]
set_input_transition 1.0 $async_pins
set_input_delay 0.0 -clock ck $async_pins

# g and rst_n change at any time and are read only by the first stages of the
# two synchronisers, so their setup and hold checks are replaced by a 10 ns
# bound on the wire and no hold check. Recovery and removal on the reset
# synchroniser's clears are covered the same way, because its release is
# retimed by the second stage.
set_max_delay 10.0 -ignore_clock_latency -from $async_pins
set_false_path -hold -from $async_pins

# ---- Outputs to the clock generator ----------------------------------------

# f gates the flip and hold phases, which open when phi2 rises 50 ns after
# ck. An output delay of 53 ns makes f settle within phi1 (47 ns); f may
# change from the ck edge on, 3 ns after phi2 has fallen.
set_load 0.02 [get_ports {f[*]}]
set_output_delay -max 53.0 -clock ck [get_ports {f[*]}]
set_output_delay -min  0.0 -clock ck [get_ports {f[*]}]
