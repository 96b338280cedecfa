# power-down latch, its delay chain and the clock stop pair
set_dont_touch [get_cells {u_aon_request u_aon_latch u_aon_hold_low u_aon_delay_* u_aon_clear
                           u_aon_clock_stop u_aon_clock_run}]
