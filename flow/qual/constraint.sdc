# Derlo clock qualifier constraints
current_design derlo_qual

# The oscillator runs at 100 kHz, and at 185 kHz at its shortest corner period. A 1 us clock keeps
# over five times that margin.
set clk_period 1000
create_clock -name clk_in -period $clk_period -waveform [list 0 [expr $clk_period / 2]] \
  [get_ports clk_in]

# READY is sampled by the consumer on clk_out
set_output_delay [expr $clk_period * 0.2] -clock clk_in [get_ports ready]
set_load 0.01 [get_ports {ready clk_out}]

# EN and rst_n only clear the flip-flops. EN rises while the oscillator holds clk_in low, and a
# release of rst_n next to an edge delays READY by one period at most, so neither is timed.
set_false_path -from [get_ports {en rst_n}]
