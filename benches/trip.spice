trip: trip points from a slow sense ramp read at DRV
* ------------------------------------------------------------
* trip.spice  trip points from a slow sense ramp
* ------------------------------------------------------------
.include $ROOT/benches/board.spice
.include $ROOT/benches/test_controller.spice
.include $ROOT/spice/led_current_sense.spice
.include $ROOT/spice/high_side_sensor.spice
.param vdd=5.0 vdd18=1.8

* ------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------
vsource SOURCE 0 {vdd}
xsupply SOURCE VIN 0 supply_input
vlogic  VDD18 0 {vdd18}
vref    REF_SOURCE 0 0.21
rref    REF_SOURCE REF 10k

* ------------------------------------------------------------
* Sense ramp, 180 to 230 mV and back at 0.5 mV/us
* ------------------------------------------------------------
vsense  VIN CS_SOURCE pwl(0 0.18 5u 0.18 105u 0.23 205u 0.18)
rsense  CS_SOURCE CS 0.2

* ------------------------------------------------------------
* Test pins, DIM high throughout
* ------------------------------------------------------------
vdim    DIM_SOURCE  0 {vdd18}
rdim    DIM_SOURCE  DIM  50
vrstn   RSTN_SOURCE 0 {vdd18}
rrstn   RSTN_SOURCE RSTN 50
vtck    TCK_SOURCE  0 0
rtck    TCK_SOURCE  TCK  50
vtm     TM_SOURCE   0 0
rtm     TM_SOURCE   TM   50

* ------------------------------------------------------------
* Controller, IP and the switch driver's input
* ------------------------------------------------------------
xcontrol VDD18 0 TCK RSTN TM DIM DRV_EN FORCE_EN FORCE_VAL SEL test_controller_cosim
xdut     VIN 0 CS REF VDD18 DRV_EN FORCE_EN FORCE_VAL SEL DRV TESTOUT led_current_sense
ctestout TESTOUT 0 5p
cdrv     DRV 0 1p

.control
save v(drv) v(vin) v(cs)
tran 50n 205u
set wr_singlescale
set wr_vecnames
wrdata trip.txt v(drv) v(vin,cs)
.endc
