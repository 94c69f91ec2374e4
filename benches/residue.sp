* residue buffer gain, settling, pedestal and droop
.param vdd=1.2

* apply the supply and the bias current
vsup vdda 0 {vdd}
iib 0 ib 5u

* start ib near its level, since a failed operating point lets the ideal source run it away
.nodeset v(ib)=0.5

* drive the input like the integrator output
vin src 0 dc 0.55 ac 1 pwl(0 0.55 1.2u 0.55 1.6u 0.70 1.7u 0.70 1.702u 0.45
+ 2.4u 0.45 2.402u 0.675 3.4u 0.675 3.402u 0.425 4.4u 0.425 4.402u 0.675
+ 5.4u 0.675 5.41u 0.425 6u 0.425 6.002u 0.675 7u 0.675 7.01u 0.425 10.4u 0.425)
rin src in 3k

* Hold from 1.0 to 2.0 us while the input ramps and folds, then for the three bypass cases. The
* two bypassed cases hold 2 ns after the bypass opens, the shortest wait that phase_gen allows.
vhold hsrc 0 dc 0 pwl(0 0 1u 0 1.0005u {vdd} 2u {vdd} 2.0005u 0
+ 5.438u 0 5.4385u {vdd} 5.9u {vdd} 5.9005u 0
+ 8.5u 0 8.5005u {vdd} 9u {vdd} 9.0005u 0
+ 9.538u 0 9.5385u {vdd} 10u {vdd} 10.0005u 0)
rhold hsrc hold 500

* Raise bypass for the fold while holding (1.7 us), for the fast step at 5.4 us and
* alone with the input still (9.5 us). The step at 7 us gets no bypass and a long wait.
vbypass bsrc 0 dc 0 pwl(0 0 1.7u 0 1.7005u {vdd} 1.73u {vdd} 1.7305u 0
+ 5.4u 0 5.4005u {vdd} 5.4355u {vdd} 5.436u 0
+ 9.5u 0 9.5005u {vdd} 9.5355u {vdd} 9.536u 0)
rbypass bsrc bypass 500

* load res with the ADC sampling capacitor
x1 vdda 0 in hold bypass ib res residue_buffer
cadc res 0 2p

.control
option maxstep=1n

echo "residue: input capacitance"
ac lin 3 0.5meg 1.5meg
let cin = imag(-i(vin))/(2*pi*frequency)
meas ac res_cin find cin at=1e6
let res_cin_ff = res_cin*1e15
echo "res_cin_ff = $&res_cin_ff"

echo "residue: transfer curve"
dc vin 0.40 0.75 0.005
let gres = deriv(v(res))
meas dc res_gain find gres at=0.55
meas dc res_low find v(res) at=0.425
meas dc res_high find v(res) at=0.72
meas dc fol_low find v(x1.fol) at=0.425
meas dc fol_high find v(x1.fol) at=0.72
echo "residue: res spans $&res_low to $&res_high V, first follower $&fol_low to $&fol_high V"
echo "res_gain = $&res_gain"
set path_gain = "$&res_gain"

echo "residue: curvature over 0.425 to 0.72 V"
dc vin 0.425 0.72 0.005
let xin = v(in)
let yres = v(res)
let xmean = mean(xin)
let ymean = mean(yres)
let slope = mean((xin - xmean)*(yres - ymean))/mean((xin - xmean)^2)
let resid = yres - ymean - slope*(xin - xmean)
meas dc resid_mid find resid at=0.55
let res_nonlin_mv = vecmax(abs(resid))*1e3
echo "res_nonlin_mv = $&res_nonlin_mv"

echo "residue: transient"
tran 0.5n 10.4u
meas tran isup avg i(vsup) from=0.5u to=0.95u
meas tran res_before find v(res) at=0.99u
meas tran res_after find v(res) at=1.1u
meas tran res_end find v(res) at=1.999u

* time the settling after the steps at 2.4 and 3.4 us
meas tran final_up find v(res) at=3.39u
meas tran final_down find v(res) at=4.39u
let err_up = abs(v(res) - final_up)
let err_down = abs(v(res) - final_down)
meas tran t_up when err_up=1e-4 cross=last from=2.4u to=3.39u
meas tran t_down when err_down=1e-4 cross=last from=3.4u to=4.39u

let settle_up = (t_up - 2.4e-6)*1e9
let settle_down = (t_down - 3.4e-6)*1e9
let res_settle_ns = (settle_up + settle_down + abs(settle_up - settle_down))/2
let pedestal = (res_after - res_before)*1e3
let droop = (res_end - res_after)*1e6
let res_pedestal_mv = abs(pedestal)
let res_droop_uv = abs(droop)
let res_supply_ua = -isup*1e6
echo "residue: settling $&settle_up ns up, $&settle_down ns down"
echo "residue: pedestal $&pedestal mV, droop $&droop uV"
echo "res_settle_ns = $&res_settle_ns"
echo "res_pedestal_mv = $&res_pedestal_mv"
echo "res_droop_uv = $&res_droop_uv"
echo "res_supply_ua = $&res_supply_ua"

* read each held value 400 ns after its hold edge, as the ADC would
meas tran held_fast find v(res) at=5.86u
meas tran held_slow find v(res) at=8.9u
meas tran held_still find v(res) at=9.96u

* refer the held error to the input charge through Cf = 100 fF and the gain of the path
let bypass_error = (held_fast - held_slow)*1e3
let residue_bypass_error_fc = abs(held_fast - held_slow)/$path_gain*100
let bypass_pedestal = (held_still - held_slow)*1e3
let residue_bypass_pedestal_mv = abs(bypass_pedestal)
echo "residue: held $&held_fast V after a bypassed fold, $&held_slow V after a long wait"
echo "residue: bypass error $&bypass_error mV, pedestal of the bypass alone $&bypass_pedestal mV"
echo "residue_bypass_error_fc = $&residue_bypass_error_fc"
echo "residue_bypass_pedestal_mv = $&residue_bypass_pedestal_mv"
.endc
.end
