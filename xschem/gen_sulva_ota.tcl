#!/usr/bin/env tclsh
# Writes sulva_ota.sch: devices placed by signal flow, sizes and their reasons in the table below

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
namespace import draw::*

# device NAME KIND {X Y ROT FLIP} SIZE {NETS} REASON
# MOS nets are D G S B, rppd P M, cmim PLUS MINUS (the top plate first).

# stage 1, diode side left, output side right
device M3T  pmos {0 -450}    {w=3u l=0.5u ng=1}   {ml g1 VDD VDD}     {Vov 0.15 V, area for offset}
device M3B  pmos {0 -350}    {w=3u l=0.5u ng=1}   {g1 g1 ml VDD}      {diode side}
device M2T  nmos {0 -200}    {w=64u l=0.25u ng=4} {g1 INN fbl VSS}    {matches M1T}
device M2B  nmos {0 -100}    {w=64u l=0.13u ng=4} {fbl INN tail1 VSS} {matches M1B}
device M4T  pmos {300 -450}  {w=3u l=0.5u ng=1}   {mr g1 VDD VDD}     {mirror of M3T}
device M4B  pmos {300 -350}  {w=3u l=0.5u ng=1}   {d1 g1 mr VDD}      {drives d1}
device M1T  nmos {300 -200}  {w=64u l=0.25u ng=4} {d1 INP fbr VSS}    {weak inversion, area for offset}
device M1B  nmos {300 -100}  {w=64u l=0.13u ng=4} {fbr INP tail1 VSS} {short bottom, high threshold, f near 0.9}
device MT1C nmos {150 20}    {w=12u l=0.5u ng=6}  {tail1 cas tm1 VSS} {cascode, gated at cas}
device MT1  nmos {150 120}   {w=6u l=2u ng=6}     {tm1 VBN VSS VSS}   {6 units, 3 uA a side}

# hold switch and drain tie of stage 1
device MH1  nmos {480 -250 1} {w=4u l=0.5u ng=1}  {n1 REL d1 VSS}     {d1 to n1, off at Vgs -0.5 V}
device MH1D nmos {480 -370 1} {w=2u l=0.5u ng=1}  {n1 RELB n1 VSS}    {half-size dummy, takes back the MH1 charge}
device MTA  nmos {410 -80 1}  {w=1u l=0.5u ng=1}  {d1 RELB g1 VSS}    {d1 to g1 while n1 is held}
device MTAP pmos {410 0 3}    {w=1u l=0.5u ng=1}  {d1 REL g1 VDD}     {other half}
device MCN1 nmos {480 120 0 1} {w=1.4u l=1.4u ng=1} {VSS n1 VSS VSS}   {its gate current cancels that of M10}

# replica of the n1 level for the other input of stage 2
device MRT  pmos {680 -450}   {w=4u l=0.5u ng=4}  {mrep nrd VDD VDD}  {load density}
device MRB  pmos {680 -350}   {w=4u l=0.5u ng=4}  {nrd nrd mrep VDD}  {diode}
device MRC  nmos {680 20}     {w=8u l=0.5u ng=4}  {nrd cas trep VSS}  {gated with the tail}
device MR   nmos {680 120}    {w=4u l=2u ng=4}    {trep VBN VSS VSS}  {4 units, so nrd settles within a cycle}
device MRS  nmos {800 -120 1} {w=0.3u l=2u ng=1}  {nrep REL nrd VSS}  {weak, nrep leaves the held n1 level slowly}
device MRSP pmos {800 -40 3}  {w=0.3u l=2u ng=1}  {nrep RELB nrd VDD} {other half of the gate}
device CNR  cmim {880 60}     {w=46u l=28.2u}     {nrep VSS}          {2 pF, keeps nrep still at AC}
device MRQ  nmos {800 -450 1} {w=2u l=0.5u ng=1}  {nrep RELB n1 VSS}  {nrep held on n1, so stage 2 stays balanced}
device MRQP pmos {800 -370 3} {w=2u l=0.5u ng=1}  {nrep REL n1 VDD}   {other half}

# stage 2, PMOS pair with an NMOS mirror load
device MT2  pmos {1150 -450}  {w=80u l=2u ng=40}  {tail2 VBP VDD VDD} {40 units, gate stays on VBP}
device M5   pmos {1000 -330}  {w=80u l=1u ng=8}   {g2 n1 tail2 tail2} {weak inversion for tail headroom}
device M6   pmos {1300 -330}  {w=80u l=1u ng=8}   {d2 nrep tail2 tail2} {matches M5}
device M7   nmos {1000 -150}  {w=1u l=2u ng=1}    {g2 g2 s78 VSS}     {n2 near 0.7 V, long for stage-2 gain}
device M8   nmos {1300 -150}  {w=1u l=2u ng=1}    {d2 g2 s78 VSS}     {matches M7}
device MS78 nmos {1150 -20}   {w=4u l=0.13u ng=1} {s78 runl VSS VSS}  {stage-2 switch, tail and pair go to VDD}
device MTB  nmos {1250 100 1} {w=1u l=0.5u ng=1}  {d2 RELB g2 VSS}    {d2 to g2 while n2 is held}
device MTBP pmos {1250 180 3} {w=1u l=0.5u ng=1}  {d2 REL g2 VDD}     {other half}

# hold switches of stage 2, d2 to n2
device MH2D pmos {1440 -260 3} {w=4u l=0.13u ng=1} {h2 OUTENB d2 VDD} {d2 at VDD in power-down, h2 filled at out_en}
device MH2  pmos {1560 -260 3} {w=4u l=0.13u ng=1} {n2 RELB h2 VDD}   {d2 to n2, in series with MH2D}
device MH2T nmos {1480 -130}  {w=0.3u l=0.13u ng=1} {h2 OUTENB VSS VSS} {mid node to VSS, so MH2 is off hard}
device MH2X pmos {1560 -400 3} {w=2u l=0.13u ng=1} {n2 REL n2 VDD}    {dummy for MH2 alone at rel_amp, sized on the wake}
device MCN2 pmos {1600 170 0 1} {w=2.5u l=2u ng=1}  {VDD n2 VDD VDD}    {n2 hold, its gate current cancels M11}

# NMOS stack beside MH2D and MH2, so d2 reaches n2 below the PMOS threshold
device MH2ND nmos {1420 40 1}  {w=4u l=0.13u ng=1} {hn OUTEN d2 VSS}  {hn filled from d2 at out_en}
device MH2N  nmos {1580 40 1}  {w=4u l=0.13u ng=1} {n2 REL hn VSS}    {conducts where the PMOS pair is off, so n2 follows d2 down}
device MH2NT nmos {1500 90 2}  {w=0.3u l=0.13u ng=1} {VDD OUTENB hn VSS} {hn near VDD in power-down, MH2N off hard}
device MH2NX nmos {1660 -60}   {w=2u l=0.13u ng=1} {n2 RELB n2 VSS}   {half-size dummy, takes back the MH2N charge}

# stage 3, class AB, and the output legs
device M10T pmos {1800 -450}  {w=162u l=0.5u ng=27} {m10 n1 VDD VDD}  {54 load halves}
device M10B pmos {1800 -350}  {w=162u l=0.5u ng=27} {x10 n1 m10 VDD}  {drain segment}
device MSP  pmos {1800 -230}  {w=24u l=0.13u ng=4} {OUT OUTENB x10 VDD} {M10 leg, 30 to 45 mV drop}
device MSN  pmos {1800 -100}  {w=20u l=0.2u ng=4}  {x11 OUTENB OUT VDD} {M11 leg, source on LINE}
device M11  nmos {1800 20}    {w=2u l=0.3u ng=1}   {x11 n2 VSS VSS}   {gm 0.7 mS, small gate leakage}

# compensation: n2 through Cc1 into fbl, OUT through Cc2 into fbr
device MHL  nmos {160 400 3}  {w=4u l=0.3u ng=1}  {fbl REL c1b VSS}   {Cc1 at fbl, its resistance is part of R1}
device MHLD nmos {240 480}    {w=2u l=0.3u ng=1}  {c1b RELB c1b VSS}  {half-size dummy, its charge would reach n2}
device RC1  rppd {420 380 1}  {w=0.5u l=2.5u}     {c1a c1b}           {1.3 kOhm, drawn gain margin, rule gave 20.3 kOhm}
device CC1  cmim {660 380 1}  {w=46u l=23.7u}     {n2 c1a}            {1.76 pF, holds fu under the Cc2 doublet}
device MHR  nmos {160 600 3}  {w=10u l=0.3u ng=2} {fbr REL c2b VSS}   {Cc2 at fbr}
device RC2  rppd {420 580 1}  {w=2u l=1u}         {c2a c2b}           {0.2 kOhm, with fbr and MHR puts the doublet over fu}
device CC2  cmim {660 580 3}  {w=46u l=78.3u}     {c2a OUT}           {5.5 pF, phase margin at fast_hot}

# current enable: ENABLE or OUTEN, then three inverters
device MEP1 pmos {1000 380}   {w=0.5u l=0.13u ng=1} {ep ENABLE VDD VDD}   {NOR, currents start with the bias lines}
device MEP2 pmos {1000 480}   {w=0.5u l=0.13u ng=1} {runa OUTEN ep VDD}   {NOR}
device MEN1 nmos {1000 620}   {w=0.3u l=0.13u ng=1} {runa ENABLE VSS VSS} {NOR}
device MEN2 nmos {1140 620}   {w=0.3u l=0.13u ng=1} {runa OUTEN VSS VSS}  {NOR}
device MIP  pmos {1300 430}   {w=1u l=0.13u ng=1}   {run runa VDD VDD}    {inverter}
device MIN  nmos {1300 600}   {w=0.5u l=0.13u ng=1} {run runa VSS VSS}    {inverter}
device MJP  pmos {1520 430}   {w=2u l=0.13u ng=1}   {runb run VDD VDD}    {drives the cascode pull-down}
device MJN  nmos {1520 600}   {w=1u l=0.13u ng=1}   {runb run VSS VSS}    {inverter}
device MKP  pmos {1740 430}   {w=0.5u l=0.13u ng=1} {runl runb VDD VDD}   {one stage later for the bottom switch}
device MKN  nmos {1740 600}   {w=0.3u l=0.13u ng=1} {runl runb VSS VSS}   {inverter}

# cascode gating: VBNC onto cas through two NMOS passes, or cas to VSS
device MGN1 nmos {1080 800 1} {w=2u l=0.13u ng=1}   {gmid run VBNC VSS}   {NMOS pass, VBNC is 0.45 V}
device MGN2 nmos {1260 800 1} {w=2u l=0.13u ng=1}   {cas run gmid VSS}    {second of the stack}
device MGNT pmos {1170 700}   {w=0.3u l=0.13u ng=1} {gmid run VDD VDD}    {mid node to VDD when off}
device MGNO nmos {1380 900}   {w=1u l=0.13u ng=1}   {cas runb VSS VSS}    {cascodes off}

# ports: inputs left, output right, in the order of the symbol
port VDD iopin -400 -560
port VSS iopin -400 240
port INP ipin -400 -50
port INN ipin -400 -150
port OUT opin 2050 -165
set y -470
foreach name {VBN VBNC VBP OUTEN OUTENB REL RELB ENABLE} {
    port $name ipin -400 $y
    incr y 30
}

# supplies
rail VDD -560 -400 1960 port.VDD M3T.S M4T.S MRT.S MT2.S M10T.S
rail VSS 240 -400 1960 port.VSS MT1.S MR.S MCN1.S CNR.MINUS MS78.S M11.S

# stage 1
wire M3T.D M3B.S
wire M4T.D M4B.S
wire M3T.G M3B.G {-20 -300} {20 -300}
wire M3B.D M2T.D
wire M4T.G M4B.G {280 -300} {20 -300}
wire M2T.G M2B.G
wire M1T.G M1B.G
wire port.INN {-20 -150}
wire port.INP {250 -50} {250 -150} {280 -150}
wire M2T.S M2B.D
wire M1T.S M1B.D
wire M2B.S {20 -40} {320 -40} M1B.S
wire MT1C.D {170 -40}
wire MT1C.S MT1.D
wire M4B.D M1T.D

# d1 to n1, and n1 on to stage 2
wire {320 -230} MH1.S
wire MH1.D {980 -230} {980 -330} M5.G
wire {510 -350} {510 -230}
wire MTA.S MTAP.S
wire MTA.D MTAP.D
wire {440 -60} {440 -230}
wire MCN1.G {540 120} {540 -230}

# replica
wire MRT.D MRB.S
wire MRT.G MRB.G {660 -300} {700 -300}
wire MRB.D MRC.D
wire MRC.S MR.D
wire {700 -100} MRS.S MRSP.S
wire MRS.D MRSP.D {880 -60} CNR.PLUS
wire MRQ.S MRQP.S
wire MRQ.D MRQP.D {860 -390} {860 -290} {1260 -290} {1260 -330} M6.G
wire MRQP.S {770 -230}

# stage 2
wire M5.S {1020 -390} {1320 -390} M6.S
wire MT2.D {1170 -390}
wire M5.D M7.D
wire M6.D M8.D
wire M7.G {980 -210} {1020 -210}
wire M8.G {1260 -150} {1260 -210} {1020 -210}
wire M7.S {1020 -90} {1320 -90} M8.S
wire MS78.D {1170 -90}
wire MTB.S MTBP.S
wire MTB.D MTBP.D

# d2 through MH2D and MH2 to n2, and n2 on to M11
wire {1320 -280} MH2D.S
wire MH2D.D MH2.S
wire {1500 -280} MH2T.D
wire MH2.D {1700 -280} {1700 20} M11.G
wire MH2X.D {1620 -420} {1620 -280}
wire MCN2.G {1700 170} {1700 60}
wire MH2ND.S {1390 -280}
wire MH2ND.D MH2N.S
wire MH2N.D {1700 60} {1700 20}
wire MH2NX.D {1700 -90}
wire MH2NX.S {1700 -30}

# stage 3 and the legs
wire M10T.G M10B.G
wire M10T.D M10B.S
wire M10B.D MSP.S
wire MSP.D MSN.S
wire MSN.D M11.D
wire {1820 -165} port.OUT

# compensation
wire MHL.S {260 380} MHLD.D
wire {260 380} RC1.M
wire RC1.P CC1.MINUS
wire MHR.S RC2.M
wire RC2.P CC2.PLUS

# current enable
wire MEP1.D MEP2.S
wire MEP2.D MEN1.D
wire {1020 545} {1160 545} MEN2.D
wire MIP.G MIN.G
wire {1160 545} {1280 545}
wire MIP.D MIN.D
wire MJP.G MJN.G
wire {1320 515} {1500 515}
wire MJP.D MJN.D
wire MKP.G MKN.G
wire {1540 515} {1720 515}
wire MKP.D MKN.D

# cascode gating
wire MGN1.D MGN2.S
wire MGNT.D {1190 820}
wire MGN2.D {1400 820} MGNO.D

note -400 -720 {Generated by xschem/gen_sulva_ota.tcl, edit the script and rerun it. Stage 1 and its replica on the left, stage 2 in the middle, stage 3 and the output legs on the right. Text beside each device gives the reason for its size.} 0.3
note -40 -620 {stage 1, split-length pair and load}
note 640 -620 {n1 replica}
note 1000 -620 {stage 2}
note 1720 -620 {stage 3, class AB}
note 100 300 {compensation, returned to the mid nodes fbl and fbr}
note 1000 300 {current enable and cascode gating}

# netlist order, kept from the earlier netlist because mismatch samples are drawn in
# device order, so another order moves every offset sample
order MT1 MT1C M1T M1B M2T M2B M3T M3B M4T M4B MR MRC MRT MRB MRS MRSP CNR MRQ MRQP MT2 M5 M6 M7 \
    M8 MS78 M10T M10B M11 MSP MSN CC1 RC1 CC2 RC2 MH1 MH1D MH2 MH2D MH2T MH2X MCN2 MCN1 MHL MHLD \
    MHR MTA MTAP MTB MTBP MEP1 MEP2 MEN1 MEN2 MIP MIN MJP MJN MKP MKN MGN1 MGN2 MGNT MGNO \
    MH2N MH2ND MH2NT MH2NX

write [file join $here sulva_ota.sch] "sulva_ota: three-stage class-AB op-amp with reverse-nested indirect compensation"
