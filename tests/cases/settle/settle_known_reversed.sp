Settle measure test: thresholds +25 / -15 mV, lower comparator slower (60 ns against 30 ns)
.param vdd=1.2 flag_gain=1
.param threshold_high=25m threshold_low=-15m
.param cap_high=43.28p cap_low=86.56p
.param current_on=8u current_off=20n
.include fixture.inc
.include ../../../benches/settle_measure.inc
.end
