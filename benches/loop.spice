loop: regulation of the whole converter over six counted cycles
* ------------------------------------------------------------
* loop.spice  regulation of the whole converter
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
* Test pins, 2 ns edges through 50 ohm
* ------------------------------------------------------------
* DIM rises at t = 0, when the held inductor current is let go.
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

* ------------------------------------------------------------
* Cycle counter that stops the run
* ------------------------------------------------------------
* Counts DRV rises; the eighth closes the sixth whole cycle after the first.
aedge  [DRV] [drv_logic] cycle_edge
acount0 count0_n drv_logic    nul nul count0 count0_n cycle_stage
acount1 count1_n count0_n     nul nul count1 count1_n cycle_stage
acount2 count2_n count1_n     nul nul count2 count2_n cycle_stage
acount3 count3_n count2_n     nul nul count3 count3_n cycle_stage
aeight [count3] [EIGHT] cycle_done
.model cycle_edge  adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n)
.model cycle_stage d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0 rise_delay=1n fall_delay=1n)
* The slow edge lets the run go on 50 ns past the last DRV rise.
.model cycle_done  dac_bridge(out_low=0 out_high=1 t_rise=100n t_fall=1n)

.control
save v(drv) i(v.xpower.vled) v(eight)
stop when v(eight) > 0.5
* DIM is low at the operating point, so the IP starts in standby and the
* first DRV rise waits for the wake-up, inside the first cycle that the
* average leaves out. The step is held to 4 ns. With free steps the solver
* stalled at a switch turn-off 12.2 us into the run at tt and VIN 5.5 V, and
* with 5 ns and 10 ns 25 us and about 40 us into the run at ff_hot and 5.0 V.
tran 20n 400u 0 4n
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(drv) i(v.xpower.vled)
.endc
