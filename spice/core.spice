* boostfold integrator core

.subckt core VDDA VSS VREF VPRE sum out ib rst phi1 phi2
xbody VDDA VDDA VDDA VSS VREF VPRE sum out out ib rst phi1 phi2 core_body
.ends core

* The OTA output has its own pin (amp) so that the loop bench can open the loop there, and the
* OTA (VOTA) and the quiet rail's filter (VQUIET) have supply pins of their own so that the ripple
* bench can give each a clean supply in turn. Every other user ties them to VDDA.
.subckt core_body VDDA VOTA VQUIET VSS VREF VPRE sum amp out ib rst phi1 phi2

* build the integrator
xota VOTA VSS VREF sum amp ib ota
xcf1 sum out cap_cmim w=5.72u l=5.72u
xcf2 sum out cap_cmim w=5.72u l=5.72u

* reset Cf in two steps
* xreset_fine opens about 25 ns after xreset, so the loop takes back the charge that xreset
* puts on the summing node, and only the small switch's own charge is left on Cf.
xreset sum out rst_drv vnw VSS tgate_reset
xreset_fine sum out rst_late vnw VSS tgate

* switch the discharge capacitor
* xtop_sum keeps its dummies on the top plate. The channel charge it leaves on the top plate when
* it opens was drawn from the summing node when it closed, and its dummies, which open as it
* closes, return that charge.
xcdis top bottom cap_cmim w=5.72u l=5.72u
xtop_ref top VREF top1 vnw VSS tgate
xtop_sum top sum top2 vnw VSS tgate
xbot_ref bottom VREF bot1 VDDA VSS tgate
xbot_pre bottom VPRE bot2 VDDA VSS tgate

* filter the rail for switches on the summing node
* RC = 2 us keeps 20 dB at 1 MHz at the bcs corner. The switch drivers draw about 0.7 uA
* from it while folding at 0.5 uA, so the rail sits about 70 mV low then.
xrfilt VQUIET vnw VSS rppd w=0.5u l=194u b=0
xcfilt vnw VSS cap_cmim w=115.4u l=115.4u

* buffer reset and phases
* Each bottom-plate switch closes before and opens after its top-plate switch, so charge injected
* at the bottom plate never reaches the summing node.
xrst_drv VDDA VSS rst rst_drv rst_late reset_driver
xphi1_drv VDDA VSS phi1 top1 bot1 phase_driver
xphi2_drv VDDA VSS phi2 top2 bot2 phase_driver

* add wire loads
xw_top top VSS cparasitic C=2f
xw_bottom bottom VSS cparasitic C=3f
xw_vnw vnw VSS cparasitic C=5f
xw_rst_drv rst_drv VSS cparasitic C=3f
xw_rst_late rst_late VSS cparasitic C=2f
xw_top1 top1 VSS cparasitic C=3f
xw_bot1 bot1 VSS cparasitic C=3f
xw_top2 top2 VSS cparasitic C=3f
xw_bot2 bot2 VSS cparasitic C=3f
.ends core_body
