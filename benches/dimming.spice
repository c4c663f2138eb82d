dimming: DIM pulses from a drained inductor, LED current until it drains again
* ------------------------------------------------------------
* dimming.spice  PWM dimming from a drained inductor
* ------------------------------------------------------------
.include $ROOT/benches/board.spice
.include $ROOT/benches/test_controller.spice
.include $ROOT/spice/led_current_sense.spice
.include $ROOT/spice/high_side_sensor.spice
.param vdd=5.0 vdd18=1.8

* ------------------------------------------------------------
* DIM pulses
* ------------------------------------------------------------
* One pulse by default. The run ends a drain time after the last DIM
* fall, so for whole PWM periods set dim_drain to dim_period - dim_high.
.param dim_start=1u dim_high=100u dim_period=10m dim_pulses=1 dim_drain=30u

* The stop time uses copies of dim_pulses and dim_drain, because signoff
* counts a parameter set by --at as used only where it stands alone in braces.
.param pulse_count={dim_pulses} drain_time={dim_drain}
.csparam dim_stop={dim_start + (pulse_count - 1)*dim_period + dim_high + drain_time}

* ------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------
vsource SOURCE 0 {vdd}
xsupply SOURCE VIN 0 supply_input
vlogic  VDD18 0 {vdd18}
vref    REF_SOURCE 0 0.21
rref    REF_SOURCE REF 10k

* ------------------------------------------------------------
* Test pins, 2 ns edges through 50 ohm
* ------------------------------------------------------------
vdim    DIM_SOURCE  0 pulse(0 {vdd18} {dim_start} 2n 2n {dim_high} {dim_period})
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
* No current is held in the inductor: the operating point has DIM low.
xcontrol VDD18 0 TCK RSTN TM DIM DRV_EN FORCE_EN FORCE_VAL SEL test_controller_cosim
xdut     VIN 0 CS REF VDD18 DRV_EN FORCE_EN FORCE_VAL SEL DRV TESTOUT led_current_sense
ctestout TESTOUT 0 5p
xpower   VIN CS SW DRV 0 buck_power_stage

.control
set num_threads=1
save v(dim) v(drv) i(v.xpower.vled)
* The step is held to 5 ns. With free steps the solver stalled at a
* switch turn-off at tt and VIN 5.5 V, and with 10 ns where the drain
* ends at ff, -40 C and VIN 5.5 V.
tran 20n $&dim_stop 0 5n
set wr_singlescale
set wr_vecnames
wrdata dimming.txt v(dim) v(drv) i(v.xpower.vled)
.endc
