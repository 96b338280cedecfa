Settle measure test: the flag only reaches 0.3 of VDD, so it never crosses half and no figure may be printed
.param vdd=1.2 flag_gain=0.3
.param threshold_high=15m threshold_low=-25m
.param cap_high=43.28p cap_low=43.28p
.param current_on=4u current_off=10n
.include fixture.inc
.include ../../../benches/settle_measure.inc
.end
