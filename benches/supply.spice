supply: VDD18 lost while regulating, then a VIN ramp without VDD18
* ------------------------------------------------------------
* supply.spice  loss and absence of the logic supply
* ------------------------------------------------------------
.include $ROOT/benches/board.spice
.include $ROOT/benches/test_controller.spice
.include $ROOT/spice/led_current_sense.spice
.include $ROOT/spice/high_side_sensor.spice
.param vdd=5.0 vdd18=1.8

* ------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------
* VDD18 collapses 0.5 us after the second DRV rise, while DRV is high,
* taking the 1.8 V test pins with it. VIN is then dropped at 30 us and
* ramped again from 40 us to 50 us with VDD18 still absent.
vsource SOURCE 0 pwl(0 {vdd} 30u {vdd} 32u 0 40u 0 50u {vdd})
xsupply SOURCE VIN 0 supply_input
vlogic  LOGIC_SET 0 {vdd18}
blogic  VDD18 0 v = v(logic_set)*(1 - v(loss))
vref    REF_SOURCE 0 0.21
rref    REF_SOURCE REF 10k

* loss trigger, a count of two DRV rises
aedge   [DRV] [drv_logic] loss_edge
acount0 count0_n drv_logic nul nul count0 count0_n loss_stage
acount1 count1_n count0_n  nul nul count1 count1_n loss_stage
adelay  count1 loss_logic loss_delay
aloss   [loss_logic] [LOSS] loss_ramp
.model loss_edge  adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n)
.model loss_stage d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0 rise_delay=1n fall_delay=1n)
.model loss_delay d_buffer(rise_delay=500n fall_delay=1n)
.model loss_ramp  dac_bridge(out_low=0 out_high=1 t_rise=100n t_fall=1n)

* ------------------------------------------------------------
* Test pins, following VDD18
* ------------------------------------------------------------
vstart  START 0 pwl(0 0 1n 0 3n 1)
bdim    DIM_SOURCE  0 v = v(vdd18)*v(start)
rdim    DIM_SOURCE  DIM  50
brstn   RSTN_SOURCE 0 v = v(vdd18)*v(start)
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
save v(drv) v(vdd18)
tran 20n 70u
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(drv) v(vdd18)
.endc
