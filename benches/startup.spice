startup: bias and first DRV pulse after a 10 us VIN ramp
* ------------------------------------------------------------
* startup.spice  bias start-up and first DRV pulse
* ------------------------------------------------------------
.include $ROOT/benches/board.spice
.include $ROOT/spice/led_current_sense.spice
.include $ROOT/spice/high_side_sensor.spice
.param vdd=4.5 vdd18=1.8

* ------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------
* The operating point takes the dc values, so it is the settled bias that
* the transient is compared with; the transient ramps VIN from 0.
vsource SOURCE 0 dc {vdd} pwl(0 0 10u {vdd})
xsupply SOURCE VIN 0 supply_input
vlogic  VDD18 0 {vdd18}
vref    REF_SOURCE 0 0.21
rref    REF_SOURCE REF 10k

* ------------------------------------------------------------
* Controller outputs
* ------------------------------------------------------------
* RSTN is low for the whole run, so the controller sits in reset with
* DRV_EN equal to DIM and its other outputs low. These come from sources
* through the kit buffer that follows its bridges elsewhere, because the
* cosimulated controller cannot be restarted after the operating point.
* DRV_EN is low at the operating point only, which keeps the switch off there.
vdrv_en    DRV_EN_SOURCE    0 dc 0 pwl(0 {vdd18} 1 {vdd18})
vforce_en  FORCE_EN_SOURCE  0 0
vforce_val FORCE_VAL_SOURCE 0 0
vsel       SEL_SOURCE       0 0
xbuf_drv_en    DRV_EN_SOURCE    0 0 VDD18 VDD18 DRV_EN    sky130_fd_sc_hd__buf_2
xbuf_force_en  FORCE_EN_SOURCE  0 0 VDD18 VDD18 FORCE_EN  sky130_fd_sc_hd__buf_2
xbuf_force_val FORCE_VAL_SOURCE 0 0 VDD18 VDD18 FORCE_VAL sky130_fd_sc_hd__buf_2
xbuf_sel       SEL_SOURCE       0 0 VDD18 VDD18 SEL       sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------
* IP and power stage
* ------------------------------------------------------------
xdut     VIN 0 CS REF VDD18 DRV_EN FORCE_EN FORCE_VAL SEL DRV TESTOUT led_current_sense
ctestout TESTOUT 0 5p
xpower   VIN CS SW DRV 0 buck_power_stage

* ------------------------------------------------------------
* Bias monitor
* ------------------------------------------------------------
* A unit load on VBP and VBPC copies the reference current into vmonitor.
xmonitor      MONITOR  xdut.vbp  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
+              ad=2.9 as=2.9 pd=20.58 ps=20.58
xmonitor_cas  MONITOR2 xdut.vbpc MONITOR VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
+              ad=2.9 as=2.9 pd=20.58 ps=20.58
vmonitor      MONITOR2 0 0

.control
save v(drv) i(vmonitor)
op
let bias_final = i(vmonitor)
set bias_final = "$&bias_final"
let bias_ua = $bias_final*1e6
print bias_ua

* The step is held to 2 ns. With free steps the solver stalled at the
* switch driver's output stage 53 us into the run at ff_cold and 5.5 V,
* and with 10 ns and 5 ns steps it stalled 43.8 us and 53.4 us into the
* run at ff, -40 C and 5.5 V with low passives.
tran 20n 60u 0 1n
let bias_error = abs(i(vmonitor)/$bias_final - 1)
meas tran bias_at_50 find i(vmonitor) at=50u
let bias_err_pct = abs(bias_at_50/$bias_final - 1)*100
print bias_err_pct
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(drv) bias_error
.endc
