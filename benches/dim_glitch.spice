dim_glitch: a 100 ns DIM-low glitch while regulating
* ------------------------------------------------------------
* dim_glitch.spice  short DIM-low glitch while regulating
* ------------------------------------------------------------
.include $ROOT/benches/board.spice
.include $ROOT/benches/test_controller.spice
.include $ROOT/spice/led_current_sense.spice
.include $ROOT/spice/high_side_sensor.spice
.param vdd=5.0 vdd18=1.8 glitch_width=100n glitch_delay=2u

* ------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------
vsource SOURCE 0 {vdd}
xsupply SOURCE VIN 0 supply_input
vlogic  VDD18 0 {vdd18}
vref    REF_SOURCE 0 0.21
rref    REF_SOURCE REF 10k

* ------------------------------------------------------------
* Glitch trigger
* ------------------------------------------------------------
* DIM falls glitch_delay after the fourth DRV rise, inside an on-phase,
* and returns glitch_width later. The armed flip-flop keeps it to one.
aedge   [DRV] [drv_logic] glitch_edge
acount0 count0_n drv_logic nul nul count0 count0_n glitch_stage
acount1 count1_n count0_n  nul nul count1 count1_n glitch_stage
acount2 count2_n count1_n  nul nul count2 count2_n glitch_stage
aarm    one count2 nul nul armed armed_n glitch_stage
aopen   armed glitch_open  glitch_start
aclose  armed glitch_close glitch_end
aglitch [glitch_open ~glitch_close] glitch_logic glitch_and
adac    [glitch_logic] [GLITCH] glitch_level
aone    one glitch_high
.model glitch_high  d_pullup(load=1p)
.model glitch_edge  adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n)
.model glitch_stage d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0 rise_delay=1n fall_delay=1n)
.model glitch_start d_buffer(rise_delay={glitch_delay} fall_delay=1n)
.model glitch_end   d_buffer(rise_delay={glitch_delay + glitch_width} fall_delay=1n)
.model glitch_and   d_and(rise_delay=1n fall_delay=1n)
.model glitch_level dac_bridge(out_low=0 out_high=1 t_rise=2n t_fall=2n)

* ------------------------------------------------------------
* Test pins
* ------------------------------------------------------------
vstart  START 0 pwl(0 0 1n 0 3n 1)
bdim    DIM_SOURCE  0 v = {vdd18}*v(start)*(1 - v(glitch))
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
save v(dim) v(drv) i(v.xpower.vled)
tran 10n 120u 0 5n
set wr_singlescale
set wr_vecnames
wrdata dim_glitch.txt v(dim) v(drv) i(v.xpower.vled)
.endc
