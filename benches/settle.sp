SULVA settle detector: enable edges, slow ramps of LINE about TAP, 5 mV overdrive steps

* detector supply, alone on vsupply
vsupply vdd 0 {vdd}

* bias block and the flop that takes SETTLED, on their own supply
vbias_supply vdd_bias 0 {vdd}
vbias_en bias_en_source 0 pwl(0 0 0.1u 0 0.101u {vdd})
vbias_enb bias_enb_source 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0)
vbias_rel bias_rel_source 0 pwl(0 0 1.5u 0 1.501u {vdd})
vbias_relb bias_relb_source 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
rbias_en bias_en_source bias_en 1k
rbias_enb bias_enb_source bias_enb 1k
rbias_rel bias_rel_source bias_rel 1k
rbias_relb bias_relb_source bias_relb 1k
* The operating point of the bias block does not converge, so ngspice starts every run from its
* transient fallback. EN comes at 0.1 us and REL at 1.5 us, and the measures begin at 2 us.
xbias vdd_bias 0 bias_en bias_enb bias_rel bias_relb vbn vbnc vbp bias_ok por_n sulva_bias
cbias_ok bias_ok 0 3f
cpor_n por_n 0 3f

* reference tap, 20 kOhm source, pin capacitance
vtap tap_source 0 0.75
rtap tap_source tap 20k
ctap tap 0 0.5p

* LINE: in the first run 100 pF, charged through a 50 Ohm switch that opens at 2.5 us, so that
* charge from the enable edges stays on it; later runs keep the switch closed and 1 pF, so that
* the steps are fast
vline line_source 0 0.75
rline line_source line 1meg
sline line_source line line_hold 0 line_switch
vline_hold line_hold 0 pwl(0 1 2.5u 1 2.501u 0)
.model line_switch sw vt=0.5 vh=0.1 ron=50 roff=1e13
cline line 0 100p

* enable, as from a kit buffer: 1 kOhm, 1 ns edges; on at 3 us, off at 6 us
ven en_source 0 pwl(0 0 3u 0 3.001u {vdd} 6u {vdd} 6.001u 0)
venb enb_source 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 6u 0 6.001u {vdd})
ren en_source en 1k
renb enb_source enb 1k

xdut vdd 0 line tap en enb vbn settled sulva_settle

* next stage: the D input of a synchroniser flop
xflop flop_q flop_clk settled vdd_bias vdd_bias 0 sg13g2_dfrbpq_1
vflop_clk flop_clk 0 0

.include settle_measure.inc
.end
