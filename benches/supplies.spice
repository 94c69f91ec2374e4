* supplies, references and bias of the short benches (packet and capture benches)
vdda vdda 0 {vdd}
vss vss 0 0
vref vref_src 0 0.55
rref vref_src vref 100
vrc vrc_src 0 0.675
rrc vrc_src vrc 100
vpre vpre_src 0 1.05
rpre vpre_src vpre 100
ibias vdda ibias 5u
xbias vdda vss ibias ib_ota ib_cmp ib_tim ib_res bias
