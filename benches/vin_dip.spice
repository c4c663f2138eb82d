vin_dip: VIN dips while regulating, then returns
* ------------------------------------------------------------
* vin_dip.spice  VIN dip and return while regulating
* ------------------------------------------------------------
.include $ROOT/benches/board.spice
.include $ROOT/benches/test_controller.spice
.include $ROOT/spice/led_current_sense.spice
.include $ROOT/spice/high_side_sensor.spice
.param vdd=5.0 vdd18=1.8 dip_level=2.5 dip_return=1u

* ------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------
* VIN falls in 1 us at 80 us, stays at dip_level for 50 us and returns
* over dip_return; the run ends 150 us after the return.
.param return_time={dip_return}
.csparam dip_stop={131u + return_time + 150u}
vsource SOURCE 0 pwl(0 {vdd} 80u {vdd} 81u {dip_level} 131u {dip_level} {131u + dip_return} {vdd})
xsupply SOURCE VIN 0 supply_input
vlogic  VDD18 0 {vdd18}
vref    REF_SOURCE 0 0.21
rref    REF_SOURCE REF 10k

* ------------------------------------------------------------
* Test pins, DIM rises at t = 0
* ------------------------------------------------------------
vdim    DIM_SOURCE  0 pwl(0 0 1n 0 3n {vdd18})
rdim    DIM_SOURCE  DIM  50
vrstn   RSTN_SOURCE 0 {vdd18}
rrstn   RSTN_SOURCE RSTN 50
vtck    TCK_SOURCE  0 0
rtck    TCK_SOURCE  TCK  50
vtm     TM_SOURCE   0 0
rtm     TM_SOURCE   TM   50

* ------------------------------------------------------------
* Controller, IP and power stage
* ------------------------------------------------------------
xcontrol VDD18 0 TCK RSTN TM DIM DRV_EN FORCE_EN FORCE_VAL SEL test_controller_cosim
xdut     VIN 0 CS REF VDD18 DRV_EN FORCE_EN FORCE_VAL SEL DRV TESTOUT led_current_sense
ctestout TESTOUT 0 5p
xpower   VIN CS SW DRV 0 buck_power_stage

* 1 A held in the inductor through the operating point, let go at t = 0
ihold    SW VIN pwl(0 1 10n 0)

.control
set num_threads=1
save v(vin) v(drv) i(v.xpower.vled) v(xdut.vin_ok)
tran 20n $&dip_stop 0 5n
set wr_singlescale
set wr_vecnames
wrdata vin_dip.txt v(vin) v(drv) i(v.xpower.vled) v(xdut.vin_ok)
.endc
