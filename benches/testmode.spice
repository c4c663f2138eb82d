testmode: trip points in normal mode and in each forced state
* ------------------------------------------------------------
* testmode.spice  normal and test-mode trip points
* ------------------------------------------------------------
.include $ROOT/benches/board.spice
.include $ROOT/benches/test_controller.spice
.include $ROOT/spice/led_current_sense.spice
.include $ROOT/spice/high_side_sensor.spice
.include $ROOT/benches/testmode_stimulus.spice
.param vdd=5.0 vdd18=1.8

* ------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------
vsource SOURCE 0 {vdd}
xsupply SOURCE VIN 0 supply_input
vlogic  VDD18 0 {vdd18}
vref    REF_SOURCE 0 0.21
rref    REF_SOURCE REF 10k
vhalf   HALF   0 {vdd/2}
vhalf18 HALF18 0 {vdd18/2}

* ------------------------------------------------------------
* Sense ramp and test pins from the stimulus file
* ------------------------------------------------------------
* Normal-mode ramps first (DIM high), then code A5 03 (M10 forced on,
* upper trip at TESTOUT) and code A5 01 (M10 forced off, lower trip).
rsense  CS_SOURCE CS 0.2
rdim    DIM_SOURCE  DIM  50
vrstn   RSTN_SOURCE 0 {vdd18}
rrstn   RSTN_SOURCE RSTN 50
rtck    TCK_SOURCE  TCK  50
rtm     TM_SOURCE   TM   50

* ------------------------------------------------------------
* Controller, IP and the switch driver's input
* ------------------------------------------------------------
xcontrol VDD18 0 TCK RSTN TM DIM DRV_EN FORCE_EN FORCE_VAL SEL test_controller_cosim
xdut     VIN 0 CS REF VDD18 DRV_EN FORCE_EN FORCE_VAL SEL DRV TESTOUT led_current_sense
ctestout TESTOUT 0 5p
cdrv     DRV 0 1p

.control
save v(vin) v(cs) v(drv) v(testout) v(half) v(half18)
tran 50n 188u
let sense = v(vin) - v(cs)

* normal mode at DRV
meas tran high_time when v(drv)=v(half) fall=1
meas tran low_time  when v(drv)=v(half) rise=1 td=$&high_time
meas tran vhi find sense at=high_time
meas tran vlo find sense at=low_time

* forced states at TESTOUT
meas tran high_test_time when v(testout)=v(half18) fall=1 td=97u
meas tran low_test_time  when v(testout)=v(half18) rise=1 td=145u
meas tran vhi_test find sense at=high_test_time
meas tran vlo_test find sense at=low_test_time

let vhi_mv = vhi*1e3
let vlo_mv = vlo*1e3
let vhi_test_mv = vhi_test*1e3
let vlo_test_mv = vlo_test*1e3
let hys_mv = vhi_test_mv - vlo_test_mv
* the worse of the two, as (a + b + |a - b|)/2
let match_high = abs(vhi_test_mv - vhi_mv)
let match_low = abs(vlo_test_mv - vlo_mv)
let match_mv = (match_high + match_low + abs(match_high - match_low))/2
print vhi_mv vlo_mv vhi_test_mv vlo_test_mv hys_mv match_mv
.endc
