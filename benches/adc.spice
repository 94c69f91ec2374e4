* shared ADC sampling input

* The ADC connects its 2 pF sampling capacitor to RES from the request until the acknowledge.
* Between samples the capacitor holds the previous sample, which the bench gives as preset (another
* channel's residue). Both switches are smooth conductances, since a step in a B source stops the
* transient, and they break before they make, so RES never sees the preset source. The switch
* functions stay inside the sources, and a 1 GOhm resistor keeps a DC path to top while both
* switches are off, since the operating point passes through such states.
.subckt adc_sampler res req ack preset params: vmid=0.6 ron=200 csample=2p
bsample res top i = (v(res) - v(top)) / ron
+ / (1 + exp(-(v(req) - vmid) * 40)) / (1 + exp((v(ack) - vmid) * 40))
bpreset preset top i = (v(preset) - v(top)) / ron
+ * (1 - 1 / (1 + exp(-(v(req) - 0.5 * vmid) * 40)) / (1 + exp((v(ack) - 1.5 * vmid) * 40)))
csample top 0 {csample}
rkeep top preset 1g
.ends adc_sampler
