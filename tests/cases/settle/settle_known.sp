Settle measure test: thresholds +15 / -25 mV, upper comparator slower (60 ns against 30 ns)
.param vdd=1.2 flag_gain=1
.param threshold_high=15m threshold_low=-25m
.param cap_high=86.56p cap_low=43.28p
.param current_on=4u current_off=10n
.include fixture.inc
.include ../../../benches/settle_measure.inc
.end
