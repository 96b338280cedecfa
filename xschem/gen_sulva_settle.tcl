#!/usr/bin/env tclsh
# Writes sulva_settle.sch: devices placed by signal flow, sizes and their reasons in the table below

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
namespace import draw::*

# device NAME KIND {X Y ROT FLIP} SIZE {NETS} REASON
# MOS nets are D G S B, capa P M.

# upper comparator, trips at LINE = TAP + 20 mV
device MUD  pmos {0 -450}      {w=6u l=2u ng=2}    {up_diode up_diode VDD VDD} {TAP drain on the diode, which barely moves, so little kick on TAP}
device MUO  pmos {300 -450}    {w=6u l=2u ng=2}    {up_out up_diode VDD VDD}   {wide for a low Vsg, the pair keeps 0.1 V at slow_cold}
device MUT  nmos {0 -250}      {w=16u l=2u ng=8}   {up_diode TAP up_tail VSS}  {wide TAP side, n UT ln 2 is 17 to 28 mV over the corners}
device MUL  nmos {300 -250}    {w=8u l=2u ng=4}    {up_out LINE up_tail VSS}   {LINE side, 4 fingers against 8, 1.2 mV offset sigma}
device MUS  nmos {150 -100}    {w=2u l=2u ng=2}    {up_tail VBN up_switch VSS} {2 units of VBN, within 10 uA at fast_hot}
device MUE  nmos {150 20}      {w=0.3u l=0.13u ng=1} {up_switch EN VSS VSS}    {enable at the rail, narrow for little leakage in power-down}
device MUP  pmos {420 -350 0 1} {w=0.3u l=0.13u ng=1} {up_out EN VDD VDD}      {stage 1 output to VDD, second stage off}
device CWUO capa {360 -120}    {value=3f}          {up_out VSS}                {}

# its second stage
device MUA  pmos {550 -450}    {w=1.5u l=1u ng=1}  {up_high up_out VDD VDD}    {W/L half of MUO for half a unit, trips near the balance of the mirror}
device MUB  nmos {550 -250}    {w=0.3u l=1.2u ng=1} {up_high VBN up_load VSS}  {half a unit of VBN on little gate, its drain swings rail to rail}
device MUBE nmos {550 -120}    {w=0.15u l=0.13u ng=1} {up_load EN VSS VSS}     {enable at the rail}
device MUC  nmos {650 -330 0 1} {w=0.3u l=0.13u ng=1} {up_high ENB VSS VSS}    {second stage output low}
device CWUH capa {700 -250}    {value=2f}          {up_high VSS}               {}

# lower comparator, trips at LINE = TAP - 20 mV
device MLD  pmos {900 -450}    {w=6u l=2u ng=2}    {low_diode low_diode VDD VDD} {as MUD}
device MLO  pmos {1200 -450}   {w=6u l=2u ng=2}    {low_out low_diode VDD VDD}  {as MUO}
device MLT  nmos {900 -250}    {w=8u l=2u ng=4}    {low_diode TAP low_tail VSS} {TAP side on the diode again}
device MLL  nmos {1200 -250}   {w=16u l=2u ng=8}   {low_out LINE low_tail VSS}  {wide LINE side, the offset turns round}
device MLS  nmos {1050 -100}   {w=2u l=2u ng=2}    {low_tail VBN low_switch VSS} {as MUS}
device MLE  nmos {1050 20}     {w=0.3u l=0.13u ng=1} {low_switch EN VSS VSS}   {as MUE}
device MLP  pmos {1320 -350 0 1} {w=0.3u l=0.13u ng=1} {low_out EN VDD VDD}    {as MUP}
device CWLO capa {1260 -120}   {value=3f}          {low_out VSS}               {}

# its second stage
device MLA  pmos {1450 -450}   {w=1.5u l=1u ng=1}  {low_above low_out VDD VDD}  {as MUA}
device MLB  nmos {1450 -250}   {w=0.3u l=1.2u ng=1} {low_above VBN low_load VSS} {as MUB}
device MLBE nmos {1450 -120}   {w=0.15u l=0.13u ng=1} {low_load EN VSS VSS}    {enable at the rail}
device MLC  nmos {1550 -330 0 1} {w=0.3u l=0.13u ng=1} {low_above ENB VSS VSS} {second stage output low, so SETTLED is low}
device CWLA capa {1600 -250}   {value=2f}          {low_above VSS}             {}

# flag, SETTLED = not up_high and low_above
device MIP  pmos {1800 -350}   {w=0.6u l=0.13u ng=1} {low_below low_above VDD VDD} {inverter}
device MIN  nmos {1800 -200}   {w=0.3u l=0.13u ng=1} {low_below low_above VSS VSS} {inverter}
device MNP1 pmos {2000 -450}   {w=0.6u l=0.13u ng=1} {flag_mid up_high VDD VDD}    {NOR pull-up, series pair}
device MNP2 pmos {2000 -350}   {w=0.6u l=0.13u ng=1} {SETTLED low_below flag_mid VDD} {NOR pull-up, series pair}
device MNN1 nmos {2000 -200}   {w=0.3u l=0.13u ng=1} {SETTLED up_high VSS VSS}     {NOR pull-down}
device MNN2 nmos {2150 -200}   {w=0.3u l=0.13u ng=1} {SETTLED low_below VSS VSS}   {NOR pull-down}
device CWS  capa {2250 -150}   {value=5f}          {SETTLED VSS}               {to the sequencer input}

# ports, in the order of the symbol
port VDD iopin -400 -560
port VSS iopin -400 240
port LINE ipin -400 -160
port TAP ipin -400 -250
port EN ipin -400 -470
port ENB ipin -400 -440
port VBN ipin -400 -410
port SETTLED opin 2350 -270

# supplies
rail VDD -560 -400 2300 port.VDD MUD.S MUO.S MUA.S MLD.S MLO.S MLA.S MIP.S MNP1.S
rail VSS 240 -400 2300 port.VSS MUE.S CWUO.M MUBE.S CWUH.M MLE.S CWLO.M MLBE.S CWLA.M MIN.S MNN1.S MNN2.S CWS.M

# upper comparator
wire MUD.D MUT.D
wire MUD.G {-20 -380} {20 -380}
wire MUO.G {280 -380} {20 -380}
wire MUO.D MUL.D
wire MUT.S {20 -190} {320 -190} MUL.S
wire MUS.D {170 -190}
wire MUS.S MUE.D
wire port.TAP MUT.G
wire port.LINE {250 -160} {250 -250} MUL.G
wire MUP.D {320 -320}
wire {320 -300} {500 -300} {500 -450} MUA.G
wire CWUO.P {360 -300}
wire MUA.D MUB.D
wire MUB.S MUBE.D
wire MUC.D {570 -360}
wire CWUH.P {700 -400} {570 -400}

# lower comparator
wire MLD.D MLT.D
wire MLD.G {880 -380} {920 -380}
wire MLO.G {1180 -380} {920 -380}
wire MLO.D MLL.D
wire MLT.S {920 -190} {1220 -190} MLL.S
wire MLS.D {1070 -190}
wire MLS.S MLE.D
wire MLP.D {1220 -320}
wire {1220 -300} {1400 -300} {1400 -450} MLA.G
wire CWLO.P {1260 -300}
wire MLA.D MLB.D
wire MLB.S MLBE.D
wire MLC.D {1470 -360}
wire CWLA.P {1600 -400} {1470 -400}

# flag
wire {1470 -310} {1780 -310}
wire MIP.G MIN.G
wire MIP.D MIN.D
wire {1820 -280} {1940 -280} {1940 -350} MNP2.G
wire MNP1.D MNP2.S
wire MNP2.D MNN1.D
wire {2020 -270} {2170 -270} MNN2.D
wire {2170 -270} port.SETTLED
wire CWS.P {2250 -270}

note -400 -720 {Generated by xschem/gen_sulva_settle.tcl, edit the script and rerun it. The upper and lower comparators on the left, the flag logic on the right. Capacitors CW* are estimated wire loads.} 0.3
note -40 -620 {upper comparator, trips at LINE = TAP + 20 mV}
note 860 -620 {lower comparator, trips at LINE = TAP - 20 mV}
note 1780 -620 {flag, SETTLED = not up_high and low_above}

# netlist order, kept from the earlier netlist because mismatch samples are drawn in
# device order, so another order moves every offset sample
order MUL MUT MUD MUO MUS MUE MLL MLT MLD MLO MLS MLE MUA MUB MUBE MLA MLB MLBE MIP MIN MNP1 \
    MNP2 MNN1 MNN2 MUP MLP MUC MLC CWUO CWLO CWUH CWLA CWS

write [file join $here sulva_settle.sch] "sulva_settle: LINE within +-20 mV of TAP"
