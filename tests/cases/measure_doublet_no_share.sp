measure test: no current reaches d1, a garbled share, so the measure must fail
* expect fail

.subckt branches line tap
* Cc2 branch: fbr through the switch and Rc2 to c2a, Cc2 to line
rfbr fbr fbr_sense 10k
vfbr fbr_sense 0 0
rsw2 c2b fbr 300
rc2 c2a c2b 200
cc2 c2a line 5p
* Cc1 branch
rfbl fbl 0 9k
rsw1 c1b fbl 800
rc1 c1a c1b 15k
cc1 c1a n2 1.2p
rn2 n2 0 1meg
* stage-1 transconductance into d1
rd1 d1 0 1meg
.ends branches

.subckt core line sense tap
xota line tap branches
gline line 0 sense 0 0.1
rline line 0 20k
cline line 0 3.979n
.ends core

vtap tap 0 dc 0 ac 0
lbreak line sense 1e9
cinject sense inject 1
vinject inject 0 dc 0 ac 0
xcore line sense tap core
rground1 xcore.xota.d1 ground1 1e12
cground1 ground1 sense1 1
vd1 sense1 0 dc 0
rground2 xcore.xota.n2 ground2 1e12
cground2 ground2 0 1
ifbr 0 xcore.xota.fbr dc 0 ac 0
ic2b 0 xcore.xota.c2b dc 0 ac 0
ic2a 0 xcore.xota.c2a dc 0 ac 0
ic1a 0 xcore.xota.c1a dc 0 ac 0
.include ../../benches/doublet_measure.inc
.end
