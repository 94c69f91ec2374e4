* integrator loop gain with reset closed and in integration
.include ../spice/core.spice

* apply supplies and bias
vdda vdda 0 {vdd}
vss vss 0 0
iiba vdda iba 10u
iibb vdda ibb 10u

* feed the references through their source resistance, one set for each copy
vrefa vrefa_src 0 0.55
rrefa vrefa_src vrefa 100
vprea vprea_src 0 1.05
rprea vprea_src vprea 100
vrefb vrefb_src 0 0.55
rrefb vrefb_src vrefb 100
vpreb vpreb_src 0 1.05
rpreb vpreb_src vpreb 100

* hold phi1 closed and phi2 open
vhigh high_src 0 {vdd}
rhigh high_src high 200
vlow low_src 0 0
rlow low_src low 200

* close the reset switch in copy a
cdeta suma vss 2p
ideta suma vss 1n
xa vdda vdda vdda vss vrefa vprea suma ampa outa iba high high low core_body
cloada outa vss 0.15p
vprobea ampa outa dc 0 ac 0
iprobea 0 ampa dc 0 ac 0

* open the reset switch in copy b
* The inductor gives the summing node a DC path that only the operating point sees.
cdetb sumb vss 2p
idetb sumb vss 1n
xb vdda vdda vdda vss vrefb vpreb sumb ampb outb ibb low high low core_body
cloadb outb vss 0.15p
lpath outb sumb 1e12
vprobeb ampb outb dc 0 ac 0
iprobeb 0 ampb dc 0 ac 0

.control
save ampa outa ampb outb vrefb i(vprobea) i(vprobeb)
op
let loop_op_out_v = v(outb)
let loop_op_reset_v = v(outa)
let op_error = abs(v(outb) - v(vrefb))
print loop_op_out_v loop_op_reset_v
if op_error > 0.01
  echo "loop: operating point of the integrating copy is off by more than 10 mV, no figures"
  ac lin 2 1 10
  meas ac loop_op_check when v(outb)=10
  quit
end

* inject voltage, then current, at the OTA output of both copies
echo "loop: voltage injection"
alter vprobea acmag = 1
alter vprobeb acmag = 1
ac dec 40 1e3 1e10
let tva = -v(ampa)/v(outa)
let tvb = -v(ampb)/v(outb)
echo "loop: current injection"
alter vprobea acmag = 0
alter vprobeb acmag = 0
alter iprobea acmag = 1
alter iprobeb acmag = 1
ac dec 40 1e3 1e10
let tia = (1 - i(vprobea))/i(vprobea)
let tib = (1 - i(vprobeb))/i(vprobeb)

* combine the two injections (Tian)
let ta = (ac1.tva*tia - 1)/(ac1.tva + tia + 2)
let tb = (ac1.tvb*tib - 1)/(ac1.tvb + tib + 2)
let ta_db = db(ta)
let tb_db = db(tb)
let ta_deg = 180/pi*cph(ta)
let tb_deg = 180/pi*cph(tb)
meas ac fc_reset when ta_db=0 fall=1
meas ac ph_reset find ta_deg when ta_db=0 fall=1
meas ac fc_integrate when tb_db=0 fall=1
meas ac ph_integrate find tb_deg when tb_db=0 fall=1
* report the figures
let pm_reset_deg = 180 + ph_reset
let pm_integrate_deg = 180 + ph_integrate
let loop_fc_reset_mhz = fc_reset/1e6
let loop_fc_integrate_mhz = fc_integrate/1e6
print pm_reset_deg pm_integrate_deg loop_fc_reset_mhz loop_fc_integrate_mhz
.endc
.end
