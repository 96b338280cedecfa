#!/usr/bin/env tclsh
# Writes sulva_bias.sch: devices placed by signal flow, sizes and their reasons in the table below

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
namespace import draw::*

# device NAME KIND {X Y ROT FLIP} SIZE {NETS} REASON
# MOS nets are D G S B, rppd P M, cmim PLUS MINUS, capa P M.

# beta-multiplier core
device mp_core1  pmos {0 -450}     {w=2u l=2u ng=1}   {ncore pcore VDD VDD}    {PMOS unit, so pcore sits at the VBP level}
device mn_core1  nmos {0 -100}     {w=4u l=2u ng=1}   {ncore ncore VSS VSS}    {diode of the multiplier}
device mp_core2  pmos {300 -450}   {w=2u l=2u ng=1}   {pcore pcore VDD VDD}    {PMOS unit, diode side}
device mn_core_on nmos {300 -300}  {w=1u l=0.13u ng=1} {pcore EN core_drain VSS} {short, stacks the off core against leakage}
device mn_core2  nmos {300 -100}   {w=16u l=2u ng=4}  {core_drain ncore core_res VSS} {K = 4 against mn_core1}
device r_core    rppd {320 20}     {w=0.5e-6 l=118e-6} {core_res VSS}          {about 61 kOhm, 1 uA at typical}
device mp_off    pmos {420 -400 0 1} {w=0.3u l=0.13u ng=1} {pcore EN VDD VDD}  {pcore to VDD in power-down}
device mn_off    nmos {120 -250}   {w=0.3u l=0.13u ng=1} {ncore ENB VSS VSS}   {ncore to VSS in power-down}

# start-up leg, armed while EN is high and BIAS_OK low
device mp_start1 pmos {120 -450}   {w=0.15u l=0.13u ng=1} {start_mid ENB VDD VDD} {off in power-down}
device mp_start2 pmos {120 -350}   {w=0.15u l=0.5u ng=1} {ncore BIAS_OK start_mid VDD} {pushes ncore up until BIAS_OK, then no current}

# VBN leg: two units into a low-voltage cascode stack
device mp_vbn     pmos {600 -450}  {w=4u l=2u ng=2}   {vbn_core pcore VDD VDD} {two units keep the cold-wake line charge under 1 us}
device mn_vbn_casc nmos {600 -200} {w=4u l=0.5u ng=2} {vbn_core vbnc_core vbn_drain VSS} {two cascode units}
device mn_vbn     nmos {600 -50}   {w=2u l=2u ng=2}   {vbn_drain vbn_core VSS VSS} {two NMOS units, drain where an amplifier mirror sits}
device c_wire_vbn_core capa {700 -330} {value=2f}     {vbn_core VSS}           {estimated wire load}

# VBNC leg: diode of two cascode units over a resistor
device mp_vbnc    pmos {900 -450}  {w=4u l=2u ng=2}   {vbnc_core pcore VDD VDD} {two units}
device mn_vbnc    nmos {900 -200}  {w=4u l=0.5u ng=2} {vbnc_core vbnc_core vbnc_res VSS} {copy of two cascode units}
device r_vbnc     rppd {920 -80}   {w=0.5e-6 l=125e-6} {vbnc_res VSS}          {about 64 kOhm, the drain voltage left to the mirror, 0.11 V cold and 0.20 V hot}
device c_wire_vbnc_core capa {1000 -330} {value=2f}   {vbnc_core VSS}          {estimated wire load}

# VBP leg: PMOS diode fed by a cascoded copy of the VBN leg
device mp_vbp     pmos {1200 -450} {w=4u l=2u ng=2}   {vbp_core vbp_core VDD VDD} {two PMOS units as a diode}
device mn_vbp_on  nmos {1200 -300} {w=1u l=0.13u ng=1} {vbp_core EN vbp_casc VSS} {short, stacks the off leg}
device mn_vbp_casc nmos {1200 -170} {w=4u l=0.5u ng=2} {vbp_casc vbnc_core vbp_drain VSS} {as mn_vbn_casc}
device mn_vbp     nmos {1200 -50}  {w=2u l=2u ng=2}   {vbp_drain vbn_core VSS VSS} {as mn_vbn}
device c_wire_vbp_core capa {1300 -250} {value=2f}    {vbp_core VSS}           {estimated wire load}

# line holds: each line cut from its leg and held on a cap_cmim
device mn_hold_vbn1 nmos {1500 -440 3} {w=0.5u l=0.13u ng=1} {vbn_core REL vbn_mid VSS} {short, sees Vgs = 0 and leaks into the leg}
device mn_hold_vbn2 nmos {1640 -440 3} {w=1u l=0.5u ng=1}  {vbn_mid REL VBN VSS}  {Vgs below -0.29 V when off, the line is too low for a PMOS}
device mp_hold_vbn_tie pmos {1590 -400 2} {w=0.15u l=0.13u ng=1} {vbn_mid REL VDD VDD} {inner node to VDD when off}
device c_hold_vbn  cmim {1900 -410} {w=28e-6 l=28e-6}     {VBN VSS}              {1.18 pF hold}
device c_wire_vbn  capa {2000 -410} {value=5f}            {VBN VSS}              {estimated wire load}
device mn_hold_vbnc1 nmos {1500 -260 3} {w=0.5u l=0.13u ng=1} {vbnc_core REL vbnc_mid VSS} {as mn_hold_vbn1}
device mn_hold_vbnc2 nmos {1640 -260 3} {w=1u l=1u ng=1}   {vbnc_mid REL VBNC VSS} {the line sits at 0.39 to 0.45 V}
device mp_hold_vbnc_tie pmos {1590 -220 2} {w=0.15u l=0.13u ng=1} {vbnc_mid REL VDD VDD} {inner node to VDD when off}
device c_hold_vbnc cmim {1900 -230} {w=28e-6 l=28e-6}     {VBNC VSS}             {1.18 pF hold}
device c_wire_vbnc capa {2000 -230} {value=5f}            {VBNC VSS}             {estimated wire load}
device mn_hold_vbp nmos {1560 -100 3} {w=1u l=1u ng=1}     {vbp_core REL VBP VSS} {long NMOS, low threshold, still on with 0.5 V of drive cold}
device c_hold_vbp  cmim {1900 -70}  {w=28e-6 l=28e-6}     {VBP VSS}              {1.18 pF hold}
device c_wire_vbp  capa {2000 -70}  {value=5f}            {VBP VSS}              {estimated wire load}

# current sense and BIAS_OK
device mp_sense   pmos {0 420}     {w=2u l=2u ng=1}   {sense pcore VDD VDD}    {PMOS copy of the core current}
device mn_sense   nmos {0 600}     {w=8u l=2u ng=2}   {sense ncore sense_res VSS} {twice mn_core1, crosses the copy at half the final current}
device r_sense    rppd {20 720}    {w=0.5e-6 l=118e-6} {sense_res VSS}         {copy of r_core}
device mn_sense_off nmos {150 560} {w=0.3u l=0.13u ng=1} {sense ENB VSS VSS}   {BIAS_OK low in power-down}
device mp_sense_inv1 pmos {300 420} {w=0.3u l=0.13u ng=1} {sense_b sense VDD VDD} {sense sits near VDD when up, so no static current}
device mn_sense_inv1 nmos {300 600} {w=0.15u l=0.13u ng=1} {sense_b sense VSS VSS} {inverter}
device mp_sense_inv2 pmos {500 420} {w=0.3u l=0.13u ng=1} {BIAS_OK sense_b VDD VDD} {inverter}
device mn_sense_inv2 nmos {500 600} {w=0.15u l=0.13u ng=1} {BIAS_OK sense_b VSS VSS} {inverter}

# power-on reset
device mp_por_head  pmos {1000 380} {w=0.3u l=0.13u ng=1} {por_top POR_N VDD VDD}  {header, off once POR_N is high}
device mp_por_diode pmos {1000 480} {w=2u l=0.5u ng=1}   {por_sense por_sense por_top VDD} {charges por_sense from VDD}
device mn_por_load1 nmos {1000 620} {w=0.15u l=10u ng=1} {por_sense por_b por_load VSS} {long pull-down}
device mn_por_load2 nmos {1000 740} {w=0.15u l=0.13u ng=1} {por_load por_b VSS VSS} {pull-down, off once released}
device c_por        cmim {1120 600} {w=10e-6 l=10e-6}    {por_sense VSS}          {0.15 pF}
device mp_por_keep  pmos {1200 450} {w=0.15u l=0.13u ng=1} {por_sense por_b VDD VDD} {latches por_sense at VDD}
device mp_por_inv1  pmos {1400 450} {w=0.15u l=1u ng=1}  {por_b por_sense VDD VDD} {skewed inverter}
device mn_por_inv1  nmos {1400 620} {w=0.3u l=0.13u ng=1} {por_b por_sense VSS VSS} {skewed inverter}
device c_por_b      cmim {1500 700} {w=5e-6 l=5e-6}      {por_b VDD}              {starts the latch in reset on a fast ramp}
device mp_por_inv2  pmos {1600 450} {w=0.3u l=0.13u ng=1} {POR_N por_b VDD VDD}   {inverter}
device mn_por_inv2  nmos {1600 620} {w=0.15u l=0.13u ng=1} {POR_N por_b VSS VSS}  {inverter}

# ports, in the order of the symbol
port VDD iopin -400 -560
port VSS iopin -400 240
port EN ipin -400 -300
port ENB ipin -400 -260
port REL ipin -400 -220
port RELB ipin -400 -180
port VBN opin 2300 -460
port VBNC opin 2300 -280
port VBP opin 2300 -120
port BIAS_OK opin 700 510
port POR_N opin 1800 535

# supplies
rail VDD -560 -400 2250 port.VDD mp_core1.S mp_start1.S mp_core2.S mp_vbn.S mp_vbnc.S mp_vbp.S
rail VSS 240 -400 2250 port.VSS mn_core1.S r_core.M mn_vbn.S r_vbnc.M mn_vbp.S

# core
wire mp_core1.D mn_core1.D
wire mp_core2.D mn_core_on.D
wire mn_core_on.S mn_core2.D
wire mn_core2.S r_core.P
wire mp_core2.G {280 -390} {320 -390}
wire mp_core1.G {-20 -390} {280 -390}
wire mn_core1.G {-20 -160} {20 -160} {240 -160} {240 -100} mn_core2.G
wire mp_off.D {320 -370}
wire mp_start1.D mp_start2.S
wire mp_start2.D mn_off.D
wire {140 -300} {20 -300}

# legs
wire mp_vbn.D mn_vbn_casc.D
wire mn_vbn_casc.S mn_vbn.D
wire mn_vbn.G {540 -50} {540 -300} {620 -300}
wire c_wire_vbn_core.P {700 -380} {620 -380}
wire mp_vbnc.D mn_vbnc.D
wire mn_vbnc.G {880 -260} {920 -260}
wire mn_vbnc.S r_vbnc.P
wire c_wire_vbnc_core.P {1000 -380} {920 -380}
wire mp_vbp.D mn_vbp_on.D
wire mp_vbp.G {1180 -380} {1220 -380}
wire mn_vbp_on.S mn_vbp_casc.D
wire mn_vbp_casc.S mn_vbp.D
wire c_wire_vbp_core.P {1300 -390} {1220 -390}

# holds and lines
wire mn_hold_vbn1.S mn_hold_vbn2.D
wire {1570 -460} mp_hold_vbn_tie.D
wire mn_hold_vbn2.S port.VBN
wire c_hold_vbn.PLUS {1900 -460}
wire c_wire_vbn.P {2000 -460}
wire mn_hold_vbnc1.S mn_hold_vbnc2.D
wire {1570 -280} mp_hold_vbnc_tie.D
wire mn_hold_vbnc2.S port.VBNC
wire c_hold_vbnc.PLUS {1900 -280}
wire c_wire_vbnc.P {2000 -280}
wire {1220 -360} {1400 -360} {1400 -120} mn_hold_vbp.D
wire mn_hold_vbp.S port.VBP
wire c_hold_vbp.PLUS {1900 -120}
wire c_wire_vbp.P {2000 -120}

# sense and BIAS_OK
wire mp_sense.D mn_sense.D
wire mn_sense.S r_sense.P
wire mn_sense_off.D {170 500} {20 500}
wire mp_sense_inv1.G mn_sense_inv1.G
wire {20 480} {280 480}
wire mp_sense_inv1.D mn_sense_inv1.D
wire mp_sense_inv2.G mn_sense_inv2.G
wire {320 510} {480 510}
wire mp_sense_inv2.D mn_sense_inv2.D
wire {520 510} port.BIAS_OK

# power-on reset
wire mp_por_head.D mp_por_diode.S
wire mp_por_diode.D mn_por_load1.D
wire mp_por_diode.G {980 540} {1020 540}
wire mn_por_load1.S mn_por_load2.D
wire mn_por_load1.G mn_por_load2.G
wire c_por.PLUS {1120 550} {1020 550}
wire mp_por_keep.D {1220 550} {1120 550}
wire mp_por_inv1.G mn_por_inv1.G
wire {1220 550} {1380 550}
wire mp_por_inv1.D mn_por_inv1.D
wire c_por_b.PLUS {1500 570} {1420 570}
wire mp_por_inv2.G mn_por_inv2.G
wire {1420 535} {1580 535}
wire mp_por_inv2.D mn_por_inv2.D
wire {1620 535} port.POR_N

note -400 -720 {Generated by xschem/gen_sulva_bias.tcl, edit the script and rerun it. The core on the left, one reference leg for each line, the line holds and outputs on the right, BIAS_OK and the power-on reset below. Capacitors c_wire_* are estimated wire loads.} 0.3
note -40 -620 {beta multiplier and start-up}
note 560 -620 {VBN leg}
note 860 -620 {VBNC leg}
note 1160 -620 {VBP leg}
note 1460 -620 {line holds}
note -40 320 {current sense, BIAS_OK}
note 960 320 {power-on reset}

# netlist order, kept from the earlier netlist because mismatch samples are drawn in
# device order, so another order moves every offset sample
order mn_core1 mn_core2 r_core mp_core1 mp_core2 mp_off mn_off mn_core_on mn_vbp_on mp_start1 \
    mp_start2 mp_sense mn_sense r_sense mn_sense_off mp_sense_inv1 mn_sense_inv1 mp_sense_inv2 \
    mn_sense_inv2 mp_vbn mn_vbn_casc mn_vbn mp_vbnc mn_vbnc r_vbnc mp_vbp mn_vbp_casc mn_vbp \
    mn_hold_vbn1 mn_hold_vbn2 mp_hold_vbn_tie mn_hold_vbnc1 mn_hold_vbnc2 mp_hold_vbnc_tie \
    mn_hold_vbp c_hold_vbn c_hold_vbnc c_hold_vbp c_wire_vbn c_wire_vbnc c_wire_vbp \
    c_wire_vbn_core c_wire_vbnc_core c_wire_vbp_core mp_por_head mp_por_diode mn_por_load1 \
    mn_por_load2 c_por c_por_b mp_por_keep mp_por_inv1 mn_por_inv1 mp_por_inv2 mn_por_inv2

write [file join $here sulva_bias.sch] "sulva_bias: beta-multiplier bias with start-up, held lines and power-on reset"
