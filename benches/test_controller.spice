* ------------------------------------------------------------
* test_controller.spice  controller RTL cosimulation in ngspice
* ------------------------------------------------------------

.subckt test_controller_cosim VDD18 GND TCK RSTN TM DIM DRV_EN FORCE_EN FORCE_VAL SEL

* ------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------
* Thresholds sit inside 0.70 to 1.00 V, which brackets VDD18/2 over 1.62 to 1.98 V.
.model controller_adc adc_bridge (in_low=0.70 in_high=1.00 rise_delay=1e-9 fall_delay=1e-9)

ainput [%vd(TCK GND) %vd(RSTN GND) %vd(TM GND) %vd(DIM GND)]
+      [tck_d rstn_d tm_d dim_d] controller_adc

* ------------------------------------------------------------
* Controller RTL
* ------------------------------------------------------------
.model controller_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/test_controller.vvp"]
+                              delay=1e-9)

acontroller [tck_d rstn_d tm_d dim_d] [drv_en_d force_en_d force_val_d sel_d] controller_rtl

* ------------------------------------------------------------
* Output bridges
* ------------------------------------------------------------
.model controller_dac dac_bridge (out_low=0 out_high={vdd18} out_undef={vdd18/2}
+                                 input_load=1e-12 t_rise=1e-9 t_fall=1e-9)

aoutput [drv_en_d force_en_d force_val_d sel_d]
+       [%vd(drv_en_a GND) %vd(force_en_a GND) %vd(force_val_a GND) %vd(sel_a GND)] controller_dac

* ------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------
xbuffer_drv_en    drv_en_a    GND GND VDD18 VDD18 DRV_EN    sky130_fd_sc_hd__buf_2
xbuffer_force_en  force_en_a  GND GND VDD18 VDD18 FORCE_EN  sky130_fd_sc_hd__buf_2
xbuffer_force_val force_val_a GND GND VDD18 VDD18 FORCE_VAL sky130_fd_sc_hd__buf_2
xbuffer_sel       sel_a       GND GND VDD18 VDD18 SEL       sky130_fd_sc_hd__buf_2

.ends test_controller_cosim
