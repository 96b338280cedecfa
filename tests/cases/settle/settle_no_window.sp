Settle measure test: the window is empty, so the flag never rises and no figure may be printed
.param vdd=1.2 flag_gain=1
.param threshold_high=-25m threshold_low=15m
.param cap_high=43.28p cap_low=43.28p
.param current_on=4u current_off=10n
.include fixture.inc
.include ../../../benches/settle_measure.inc
.end
