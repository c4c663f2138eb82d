tester: production test program, trip points read at TESTOUT
* ------------------------------------------------------------
* tester.spice  production test of the trip points
* ------------------------------------------------------------
* Run by the tester procedure, which fills in the @ fields and writes
* the program (sense ramps, DIM, RSTN, TCK and TM) into the run folder.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/test_controller.spice
.include @ROOT@/spice/led_current_sense.spice
.include @ROOT@/spice/high_side_sensor.spice
.include tester_program.spice

* ------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------
vsource SOURCE 0 {vdd}
rsource SOURCE VIN 0.02
cbulk   VIN 0 10u
vlogic  VDD18 0 {vdd18}
vref    REF_SOURCE 0 0.21
rref    REF_SOURCE REF 10k

* ------------------------------------------------------------
* Tester channels, 50 ohm
* ------------------------------------------------------------
rsense  CS_SOURCE   CS   0.2
rdim    DIM_SOURCE  DIM  50
rrstn   RSTN_SOURCE RSTN 50
rtck    TCK_SOURCE  TCK  50
rtm     TM_SOURCE   TM   50

* ------------------------------------------------------------
* Controller and IP, DRV into the switch driver's input
* ------------------------------------------------------------
xcontrol VDD18 0 TCK RSTN TM DIM DRV_EN FORCE_EN FORCE_VAL SEL test_controller_cosim
xdut     VIN 0 CS REF VDD18 DRV_EN FORCE_EN FORCE_VAL SEL DRV TESTOUT led_current_sense
ctestout TESTOUT 0 5p
cdrv     DRV 0 1p

.control
set num_threads=1
save v(vin) v(cs) v(testout) v(drv)
tran 50n @STOP@
set wr_singlescale
set wr_vecnames
let sense = v(vin) - v(cs)
wrdata tester.txt sense v(testout) v(drv)
echo tester run done
.endc
.end
