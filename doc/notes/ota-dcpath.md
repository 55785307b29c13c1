# OTA benches: DC path of the CMFB sense node

With R C = 1 s (about 2.5 Tohm) from the CMFB sense node to its DC equivalent, the operating point
of es_ota1 at 85 C collapsed: the sinks turned off and both outputs went to vdd. The off leakage of
the CMFB switches on that node, a few nA, is far larger than the picoamperes that such a resistor
carries. The sense node now gets a CM-only path at the strength of the refresh itself,
1 / (12.6 MHz x Cs) a side: a behavioural source gives (outp + outn)/2 - (vcm - vbcm), and one
resistor takes it to the node. A resistor to each output instead loaded the differential output with
780 kohm and cost 12 dB of gain. The switches on the vbcm side are now nfet_01v8, not lvt, so that
they leak less. The summing-node paths still use R C = 1 s, because no switch touches those nodes in
the benches.
