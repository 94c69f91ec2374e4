* boostfold readout channel

.subckt channel IN VREF VRC VPRE IBIAS VDDA VDDD VSS CLK RST_N INTEGRATE SAMPLE_ACK
+ SAMPLE_REQ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 OVERFLOW OVERLOAD DATA_VALID RES

* bias
xbias VDDA VSS IBIAS ib_ota ib_cmp ib_tim ib_res bias

* integrator, fold and residue
xcore VDDA VSS VREF VPRE IN out ib_ota int_rst phi1 phi2 core
xcmp VDDA VSS out VRC cmp ib_cmp comparator
xphase VDDA VSS cmp hold_req int_rst ib_tim phi1 phi2 fold hold capture bypass phase_gen
xresidue VDDA VSS out hold bypass ib_res RES residue_buffer

* fold counter and readout
xlogic CLK RST_N INTEGRATE SAMPLE_ACK fold capture cmp int_rst hold_req SAMPLE_REQ
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 OVERFLOW OVERLOAD DATA_VALID VDDD VSS fold_logic

* supply decoupling
* The logic supply takes 20 pF with about 10 Ohm in series, which damps the 1 nH package loop.
xcdd_d vddd_dc VSS cap_cmim w=116u l=116u
xrdd_d VDDD vddd_dc VSS rppd w=50u l=1.8u b=0
xcdd_a vdda_dc VSS cap_cmim w=116u l=116u
xrdd_a VDDA vdda_dc VSS rppd w=50u l=1.8u b=0

.ends channel
