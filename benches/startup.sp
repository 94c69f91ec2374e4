* analog start-up from a supply ramp
.include ../spice/core.spice
.include phase_gen_reset_state.spice
.include adc.spice

.param t_ramp=10u
.csparam vmid={vdd/2}

* ramp the supply and the bench pins together
* Each source has its settled level as its DC value, so the operating point gives the settled
* state, while the transient starts from zero.
vsupply vdda 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
vss vss 0 0
vref vref_src 0 dc 0.55 pwl(0 0 {t_ramp} 0.55)
rref vref_src vref 100
vrc vrc_src 0 dc 0.675 pwl(0 0 {t_ramp} 0.675)
rrc vrc_src vrc 100
vpre vpre_src 0 dc 1.05 pwl(0 0 {t_ramp} 1.05)
rpre vpre_src vpre 100
ibias vdda ibias dc 5u pwl(0 0 {t_ramp} 5u)

* hold the integrator in reset as the logic does from power-on
vrst rst_src 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
rrst rst_src rst 200
vhreq hreq_src 0 0
rhreq hreq_src hold_req 200

* split VDDA by block
vam_bias vdda vdda_bias 0
vam_core vdda vdda_core 0
vam_cmp vdda vdda_cmp 0
vam_phase vdda vdda_phase 0
vam_residue vdda vdda_residue 0

* bias the blocks, each reference current through a 0 V source
xbias vdda_bias vss ibias ib_ota_src ib_cmp_src ib_tim_src ib_res_src bias
vib_ota ib_ota_src ib_ota 0
vib_cmp ib_cmp_src ib_cmp 0
vib_tim ib_tim_src ib_tim 0
vib_res ib_res_src ib_res 0

* integrator, comparator, phase generator and residue buffer
xcore vdda_core vss vref vpre sum out ib_ota rst phi1 phi2 core
xcmp vdda_cmp vss out vrc cmp ib_cmp comparator
xphase vdda_phase vss cmp hold_req rst ib_tim phi1 phi2 fold hold capture bypass phase_gen
xresidue vdda_residue vss out hold bypass ib_res res residue_buffer

* detector, logic loads and the idle ADC
cdet sum vss 2p
ileak sum vss dc 1n pwl(0 0 {t_ramp} 1n)
ccapture capture vss 20f
cfold fold vss 10f
vsreq sample_req 0 0
vsack sample_ack 0 0
vprevious previous_sample 0 0
xadc res sample_req sample_ack previous_sample adc_sampler vmid={vdd/2}

* decouple VDDA as the channel does
xcdd_a vdda_dc vss cap_cmim w=116u l=116u
xrdd_a vdda vdda_dc vss rppd w=50u l=1.8u b=0

.save i(vam_core) i(vam_residue) i(vam_cmp) i(vam_bias)
.save i(vib_ota) i(vib_cmp) i(vib_tim) i(vib_res)
.save v(vdda) v(out) v(cmp) v(res) v(phi1) v(phi2) v(fold) v(hold) v(bypass) v(capture)
.save v(xbias.pcas) v(xbias.pgate) v(xbias.ngate)
.save v(xcore.xbody.xota.casc_i) v(xcore.xbody.xota.casc_p) v(xcore.xbody.xota.bias_b)
.save v(xcore.xbody.xota.gate_l) v(xcore.xbody.xota.gate_r) v(xcore.xbody.vnw)
.save v(xresidue.vcas) v(xresidue.pg) v(xresidue.pgc) v(xresidue.nbf)

.control
set num_threads=1

* take the settled state from the operating point
echo "startup: operating point at the full supply"
op
let s_ib_ota = i(vib_ota)
set s_ib_ota = "$&s_ib_ota"
let s_ib_cmp = i(vib_cmp)
set s_ib_cmp = "$&s_ib_cmp"
let s_ib_tim = i(vib_tim)
set s_ib_tim = "$&s_ib_tim"
let s_ib_res = i(vib_res)
set s_ib_res = "$&s_ib_res"
let s_core = i(vam_core)
set s_core = "$&s_core"
let s_residue = i(vam_residue)
set s_residue = "$&s_residue"
let s_cmp = i(vam_cmp)
set s_cmp = "$&s_cmp"
let s_pcas = v(xbias.pcas)
set s_pcas = "$&s_pcas"
let s_pgate = v(xbias.pgate)
set s_pgate = "$&s_pgate"
let s_ngate = v(xbias.ngate)
set s_ngate = "$&s_ngate"
let s_casc_i = v(xcore.xbody.xota.casc_i)
set s_casc_i = "$&s_casc_i"
let s_casc_p = v(xcore.xbody.xota.casc_p)
set s_casc_p = "$&s_casc_p"
let s_bias_b = v(xcore.xbody.xota.bias_b)
set s_bias_b = "$&s_bias_b"
let s_gate_l = v(xcore.xbody.xota.gate_l)
set s_gate_l = "$&s_gate_l"
let s_gate_r = v(xcore.xbody.xota.gate_r)
set s_gate_r = "$&s_gate_r"
let s_vcas = v(xresidue.vcas)
set s_vcas = "$&s_vcas"
let s_pg = v(xresidue.pg)
set s_pg = "$&s_pg"
let s_pgc = v(xresidue.pgc)
set s_pgc = "$&s_pgc"
let s_res = v(res)
set s_res = "$&s_res"
echo "startup: settled OTA branch $s_ib_ota A, core supply $s_core A, residue supply $s_residue A"

* ramp over 10 us, then over 1 us
* Each figure is printed once for each ramp, and both values are judged.
foreach t_ramp_now 10e-6 1e-6
  alterparam t_ramp = $t_ramp_now
  reset
  let t_end = $t_ramp_now + 40e-6
  set t_end_now = "$&t_end"
  let t_read = t_end - 10e-9
  set t_read_now = "$&t_read"
  let t_logic = 0.75*$t_ramp_now
  set t_logic_now = "$&t_logic"
  echo "startup: supply ramp of $t_ramp_now, run to $t_end_now s"
  tran 10n $t_end_now

  * read every branch and node 40 us after the ramp
  meas tran e_ib_ota find i(vib_ota) at=$t_read_now
  meas tran e_ib_cmp find i(vib_cmp) at=$t_read_now
  meas tran e_ib_tim find i(vib_tim) at=$t_read_now
  meas tran e_ib_res find i(vib_res) at=$t_read_now
  meas tran e_core find i(vam_core) at=$t_read_now
  meas tran e_residue find i(vam_residue) at=$t_read_now
  meas tran e_cmp find i(vam_cmp) at=$t_read_now
  meas tran e_pcas find v(xbias.pcas) at=$t_read_now
  meas tran e_pgate find v(xbias.pgate) at=$t_read_now
  meas tran e_ngate find v(xbias.ngate) at=$t_read_now
  meas tran e_casc_i find v(xcore.xbody.xota.casc_i) at=$t_read_now
  meas tran e_casc_p find v(xcore.xbody.xota.casc_p) at=$t_read_now
  meas tran e_bias_b find v(xcore.xbody.xota.bias_b) at=$t_read_now
  meas tran e_gate_l find v(xcore.xbody.xota.gate_l) at=$t_read_now
  meas tran e_gate_r find v(xcore.xbody.xota.gate_r) at=$t_read_now
  meas tran e_vcas find v(xresidue.vcas) at=$t_read_now
  meas tran e_pg find v(xresidue.pg) at=$t_read_now
  meas tran e_pgc find v(xresidue.pgc) at=$t_read_now
  meas tran e_res find v(res) at=$t_read_now
  meas tran e_out find v(out) at=$t_read_now
  meas tran e_cmp_out find v(cmp) at=$t_read_now
  meas tran e_vdda find v(vdda) at=$t_read_now
  meas tran e_phi1 find v(phi1) at=$t_read_now
  meas tran e_phi2 find v(phi2) at=$t_read_now
  meas tran e_fold find v(fold) at=$t_read_now
  meas tran e_hold find v(hold) at=$t_read_now
  meas tran e_bypass find v(bypass) at=$t_read_now
  meas tran e_capture find v(capture) at=$t_read_now

  * find any fold or hold that phase_gen gives once the supply is above 0.75 of its level
  * Below that every output follows the rising supply by a fraction, and the logic's own power-on
  * reset is still held, so those levels mean nothing.
  meas tran peak_fold max v(fold) from=$t_logic_now
  meas tran peak_hold max v(hold) from=$t_logic_now
  meas tran peak_phi2 max v(phi2) from=$t_logic_now

  * time the OTA branch and both supplies into 1 % of their settled values, from the ramp's start
  let err_ota = abs(i(vib_ota)/$s_ib_ota - 1)
  let err_core = abs(i(vam_core)/$s_core - 1)
  let err_residue = abs(i(vam_residue)/$s_residue - 1)
  meas tran t_ota when err_ota=0.01 cross=last
  meas tran t_core when err_core=0.01 cross=last
  meas tran t_residue when err_residue=0.01 cross=last

  * report the figures of this ramp
  let startup_bias_ota_ua = e_ib_ota*1e6
  let startup_bias_cmp_ua = e_ib_cmp*1e6
  let startup_bias_tim_ua = e_ib_tim*1e6
  let startup_bias_res_ua = e_ib_res*1e6
  let startup_bias_pcas_mv = (e_pcas - $s_pcas)*1e3
  let startup_bias_pgate_mv = (e_pgate - $s_pgate)*1e3
  let startup_bias_ngate_mv = (e_ngate - $s_ngate)*1e3
  let startup_core_supply_pct = (e_core/$s_core - 1)*100
  let startup_ota_casc_i_mv = (e_casc_i - $s_casc_i)*1e3
  let startup_ota_casc_p_mv = (e_casc_p - $s_casc_p)*1e3
  let startup_ota_bias_b_mv = (e_bias_b - $s_bias_b)*1e3
  let startup_ota_gate_l_mv = (e_gate_l - $s_gate_l)*1e3
  let startup_ota_gate_r_mv = (e_gate_r - $s_gate_r)*1e3
  let startup_out_mv = (e_out - 0.55)*1e3
  let startup_residue_supply_pct = (e_residue/$s_residue - 1)*100
  let startup_residue_vcas_mv = (e_vcas - $s_vcas)*1e3
  let startup_residue_pg_mv = (e_pg - $s_pg)*1e3
  let startup_residue_pgc_mv = (e_pgc - $s_pgc)*1e3
  let startup_residue_res_mv = (e_res - $s_res)*1e3
  let startup_comparator_supply_pct = (e_cmp/$s_cmp - 1)*100
  let startup_cmp_v = e_cmp_out
  let startup_phase_outputs_v = e_fold
  if e_hold > startup_phase_outputs_v
    let startup_phase_outputs_v = e_hold
  end
  if e_bypass > startup_phase_outputs_v
    let startup_phase_outputs_v = e_bypass
  end
  if e_capture > startup_phase_outputs_v
    let startup_phase_outputs_v = e_capture
  end
  if e_phi2 > startup_phase_outputs_v
    let startup_phase_outputs_v = e_phi2
  end
  let startup_phi1_drop_v = e_vdda - e_phi1
  let startup_phase_peak_v = peak_fold
  if peak_hold > startup_phase_peak_v
    let startup_phase_peak_v = peak_hold
  end
  if peak_phi2 > startup_phase_peak_v
    let startup_phase_peak_v = peak_phi2
  end
  let startup_ota_settle_us = t_ota*1e6
  let startup_core_settle_us = t_core*1e6
  let startup_residue_settle_us = t_residue*1e6
  echo "startup: ramp of $t_ramp_now"
  print startup_bias_ota_ua startup_bias_cmp_ua startup_bias_tim_ua startup_bias_res_ua
  print startup_bias_pcas_mv startup_bias_pgate_mv startup_bias_ngate_mv
  print startup_core_supply_pct startup_ota_casc_i_mv startup_ota_casc_p_mv startup_ota_bias_b_mv
  print startup_ota_gate_l_mv startup_ota_gate_r_mv startup_out_mv
  print startup_residue_supply_pct startup_residue_vcas_mv startup_residue_pg_mv startup_residue_pgc_mv startup_residue_res_mv
  print startup_comparator_supply_pct startup_cmp_v startup_phase_outputs_v startup_phi1_drop_v startup_phase_peak_v
  print startup_ota_settle_us startup_core_settle_us startup_residue_settle_us
end
rusage
.endc
.end
