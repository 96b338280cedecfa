# sulva_seq at 50 MHz
# The clock is defined at the output of the clock stop pair, so the tree is
# built behind it and the pin CLK stays a single gate input.
create_clock -name clock_run -period 20 [get_pins u_aon_clock_run/Y]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PD, POR_N, BIAS_OK and SETTLED are asynchronous and each passes a synchroniser.
set_false_path -from [get_ports {PD POR_N BIAS_OK SETTLED CLK}]

# The outputs drive the analog control lines, which are not clocked.
set_load 0.01 [all_outputs]
