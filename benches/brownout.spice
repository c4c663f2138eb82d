brownout: DRV stop and resume across a VIN dip to 1.0 V
* ------------------------------------------------------------
* brownout.spice  DRV stop and resume across a VIN dip
* ------------------------------------------------------------
.include $ROOT/benches/board.spice
.include $ROOT/spice/led_current_sense.spice
.include $ROOT/spice/high_side_sensor.spice
.param vdd=5.0 vdd18=1.8

* The reference stops in the dip and must restart with no solver leakage.
.option gmin=1e-15

* ------------------------------------------------------------
* Supplies, reference and sense drop
* ------------------------------------------------------------
* The lockout thresholds are read first, at 10 mV/us down to 3.6 V and back
* up to 4.45 V. The dip starts at 200 us, falls to 1.0 V in 5 us, stays
* there 50 us and returns to 5.0 V over 50 us.
vsource SOURCE 0 dc {vdd} pwl(0 {vdd} 5u {vdd} 10u 4.45 95u 3.6 180u 4.45 190u 5.0
+                              200u 5.0 205u 1.0 255u 1.0 305u 5.0 330u 5.0)
xsupply SOURCE VIN 0 supply_input
vlogic  VDD18 0 {vdd18}
vref    REF_SOURCE 0 0.21
rref    REF_SOURCE REF 10k

* 150 mV below VIN, under the lower trip, so COMP asks for the switch
bsense  CS 0 v = max(v(vin) - 0.15, 0)

* ------------------------------------------------------------
* Controller outputs, DIM high
* ------------------------------------------------------------
vdrv_en    DRV_EN_SOURCE    0 {vdd18}
vforce_en  FORCE_EN_SOURCE  0 0
vforce_val FORCE_VAL_SOURCE 0 0
vsel       SEL_SOURCE       0 0
xbuf_drv_en    DRV_EN_SOURCE    0 0 VDD18 VDD18 DRV_EN    sky130_fd_sc_hd__buf_2
xbuf_force_en  FORCE_EN_SOURCE  0 0 VDD18 VDD18 FORCE_EN  sky130_fd_sc_hd__buf_2
xbuf_force_val FORCE_VAL_SOURCE 0 0 VDD18 VDD18 FORCE_VAL sky130_fd_sc_hd__buf_2
xbuf_sel       SEL_SOURCE       0 0 VDD18 VDD18 SEL       sky130_fd_sc_hd__buf_2


* ------------------------------------------------------------
* IP, DRV into the switch driver's input
* ------------------------------------------------------------
xdut     VIN 0 CS REF VDD18 DRV_EN FORCE_EN FORCE_VAL SEL DRV TESTOUT led_current_sense
cdrv     DRV 0 1p
ctestout TESTOUT 0 5p

* DRV against half of VIN
bdrv_level DRV_LEVEL 0 v = v(drv) - 0.5*v(vin)

.control
set num_threads=1
save v(vin) v(drv_level) v(xdut.vin_ok)
tran 50n 330u 0 200n

* lockout thresholds, VIN_OK read at 1.8 V while VIN is above 3.6 V
meas tran fall_v find v(vin) when v(xdut.vin_ok)=1.8 fall=1 from=10u to=95u
meas tran rise_v find v(vin) when v(xdut.vin_ok)=1.8 rise=1 from=95u to=180u
set fall_v = "$&fall_v"
set rise_v = "$&rise_v"

* dip
meas tran fall_cross when v(vin)=$fall_v fall=1 from=200u
meas tran drv_low    when v(drv_level)=0 fall=1 from=195u
meas tran rise_cross when v(vin)=$rise_v rise=1 from=255u
meas tran drv_back   when v(drv_level)=0 rise=1 from=255u
let stop_us   = abs(drv_low - fall_cross)*1e6
let resume_us = (drv_back - rise_cross)*1e6
print stop_us resume_us
.endc
