measure test: compensation branches of known passives around an ideal loop with fu near 4.0 MHz
* expect r_m_kohm 10 0.01
* expect r_sw_kohm 0.3 0.005
* expect f 0.6 0.001
* expect gm1_us 80 0.1
* expect bound 0.7282 0.002
* expect r1_kohm 24.8 0.05
* expect r2_kohm 10.5 0.03
* expect cc1_pf 1.2 0.005
* expect cc2_pf 5 0.02
* expect ugf_mhz 3.998 0.02
* expect doublet_cc1_over_fu 1.338 0.01
* expect doublet_cc2_over_fu 0.758 0.006

.subckt branches line tap
* Cc2 branch: fbr through the switch and Rc2 to c2a, Cc2 to line
rfbr fbr fbr_sense 10k
vfbr fbr_sense 0 0
fshare 0 d1 vfbr 0.6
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
ggm1 0 d1 tap 0 80u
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
