SULVA doublet bench: mid-node impedance, current share and doublets of the compensation branches
.include ../spice/sulva_core.spice
.include awake.inc

* loop break as in the loop bench, closed at DC
lbreak line sense 1e9
cinject sense inject 1
vinject inject 0 dc 0 ac 0

xcore vdd 0 tap line sense en_bias rel_bias out_en rel_amp por_n bias_ok en_settle settled sulva_core

* AC grounds on d1 and n2, open at DC and cut in by their resistors
* With both grounded no loop closes, so each injection sees the bare branch. i(vd1) is the
* current that reaches d1.
rground1 xcore.xota.d1 ground1 1e12
cground1 ground1 sense1 1
vd1 sense1 0 dc 0
rground2 xcore.xota.n2 ground2 1e12
cground2 ground2 0 1

* test currents into the branch nodes
ifbr 0 xcore.xota.fbr dc 0 ac 0
ic2b 0 xcore.xota.c2b dc 0 ac 0
ic2a 0 xcore.xota.c2a dc 0 ac 0
ic1a 0 xcore.xota.c1a dc 0 ac 0

.include doublet_measure.inc
.end
