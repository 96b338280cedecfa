SULVA PD width sweep, gate netlist as transistors, PD pulses in the low half of CLK
.csparam phase = 3n
.param phase = 3n
.include pdsweep.inc
.end
