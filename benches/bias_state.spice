* bias block state at the operating point

* Starting guesses for the bias block's gates, near their levels at every corner. Without them the
* first Newton iterate of some mismatch samples drove these gates to about 118 V.
.nodeset v(ibias)=0.47
.nodeset v(xbias.ngate)=0.27
.nodeset v(xbias.nx0)=0.18
.nodeset v(xbias.nx1)=0.19
.nodeset v(xbias.pcas)={vdd - 0.6}
.nodeset v(xbias.pgate)={vdd - 0.45}
.nodeset v(xbias.py0)={vdd - 0.16}
