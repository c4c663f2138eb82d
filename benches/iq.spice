iq: quiescent VIN current with DIM low
* ------------------------------------------------------------
* iq.spice  quiescent current with DIM low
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
* Test pins, DIM low, reset pulse at start
* ------------------------------------------------------------
vdim    DIM_SOURCE  0 0
rdim    DIM_SOURCE  DIM  50
vrstn   RSTN_SOURCE 0 pwl(0 0 1u 0 1.002u {vdd18})
rrstn   RSTN_SOURCE RSTN 50
vtck    TCK_SOURCE  0 0
rtck    TCK_SOURCE  TCK  50
vtm     TM_SOURCE   0 0
rtm     TM_SOURCE   TM   50

* ------------------------------------------------------------
* Controller, IP and power stage
* ------------------------------------------------------------
* The IP's VIN and CS pins are fed through ammeters.
xcontrol VDD18 0 TCK RSTN TM DIM DRV_EN FORCE_EN FORCE_VAL SEL test_controller_cosim
vpin_vin VIN VIN_PIN 0
vpin_cs  CS  CS_PIN  0
xdut     VIN_PIN 0 CS_PIN REF VDD18 DRV_EN FORCE_EN FORCE_VAL SEL DRV TESTOUT led_current_sense
ctestout TESTOUT 0 5p
xpower   VIN CS SW DRV 0 buck_power_stage

* The standby state is judged without the solver's leakage.
.option gmin=1e-15

.control
save i(vpin_vin) i(vpin_cs) v(xdut.run)
tran 50n 100u
let vin_current = 0
let cs_current = 0
let run_high = 1
meas tran vin_current avg i(vpin_vin) from=80u to=100u
meas tran cs_current  avg i(vpin_cs)  from=80u to=100u
meas tran run_high    max v(xdut.run) from=80u to=100u
* The window must lie in standby, with RUN low throughout.
if run_high < 0.5 & vin_current > 0
  let iq_ua = (vin_current + cs_current)*1e6
  print iq_ua
end
.endc
