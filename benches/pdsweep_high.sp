SULVA PD width sweep, gate netlist as transistors, PD pulses in the high half of CLK
.csparam phase = 13n
.param phase = 13n
.include pdsweep.inc
.end
