# sulva_ota: M11 leg switch at the source bootstrapped n2

To keep the channel of M11 near n2 in power-down (and its gate current low), the M11 leg switch was moved to the source of M11 as an NMOS to VSS. When it opened, the source rose towards LINE and pulled the isolated n2 up through the gate-source capacitance, by 550 mV at slow_cold (hand-run wake deck, schematic), which also turned the PMOS hold switch on. The step was undone at out_en, but n2 spent the power-down far from its operating value. The switch went back to the drain side (MSN) and the gate current is handled by MCN2 instead.
