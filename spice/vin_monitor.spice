* ------------------------------------------------------------
* vin_monitor.spice  VIN under-voltage lockout against REF
* ------------------------------------------------------------

.subckt vin_monitor VIN GND REF VBP VBPC VIN_OK

* ------------------------------------------------------------
* Divider
* ------------------------------------------------------------

* Twenty equal segments put tap at VIN/20, so VIN_OK rises at 20 REF
* (4.2 V). hys_short holds the hysteresis segment out while VIN_OK is low;
* once it opens, tap sits at VIN/18.7 and VIN_OK falls near 3.9 V.
xr_top_01    VIN        top_01     GND  sky130_fd_pr__res_high_po w=0.35 l=270  $ equal segments, so the ratio holds over process
xr_top_02    top_01     top_02     GND  sky130_fd_pr__res_high_po w=0.35 l=270
xr_top_03    top_02     top_03     GND  sky130_fd_pr__res_high_po w=0.35 l=270
xr_top_04    top_03     top_04     GND  sky130_fd_pr__res_high_po w=0.35 l=270
xr_top_05    top_04     top_05     GND  sky130_fd_pr__res_high_po w=0.35 l=270
xr_top_06    top_05     top_06     GND  sky130_fd_pr__res_high_po w=0.35 l=270
xr_top_07    top_06     top_07     GND  sky130_fd_pr__res_high_po w=0.35 l=270
xr_top_08    top_07     top_08     GND  sky130_fd_pr__res_high_po w=0.35 l=270
xr_top_09    top_08     top_09     GND  sky130_fd_pr__res_high_po w=0.35 l=270
xr_top_10    top_09     top_10     GND  sky130_fd_pr__res_high_po w=0.35 l=270
xr_top_11    top_10     top_11     GND  sky130_fd_pr__res_high_po w=0.35 l=270
xr_top_12    top_11     top_12     GND  sky130_fd_pr__res_high_po w=0.35 l=270
xr_top_13    top_12     floor_tap  GND  sky130_fd_pr__res_high_po w=0.35 l=270
xr_mid_01    floor_tap  mid_01     GND  sky130_fd_pr__res_high_po w=0.35 l=270
xr_mid_02    mid_01     mid_02     GND  sky130_fd_pr__res_high_po w=0.35 l=270
xr_mid_03    mid_02     mid_03     GND  sky130_fd_pr__res_high_po w=0.35 l=270
xr_mid_04    mid_03     mid_04     GND  sky130_fd_pr__res_high_po w=0.35 l=270
xr_mid_05    mid_04     mid_05     GND  sky130_fd_pr__res_high_po w=0.35 l=270
xr_mid_06    mid_05     tap        GND  sky130_fd_pr__res_high_po w=0.35 l=270
xr_bottom    tap        hys        GND  sky130_fd_pr__res_high_po w=0.35 l=270
xr_hys       hys        GND        GND  sky130_fd_pr__res_high_po w=0.35 l=19.5  $ 0.3 V of hysteresis with the switch and the comparator
xmn_hys_short hys      ok_b     GND      GND  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 0.8 kohm against the 23 kohm segment

* ------------------------------------------------------------
* Comparator, tap against REF
* ------------------------------------------------------------

xmp_tail      tail_s   VBP      VIN      VIN  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ two in series, 0.25 uA from VBP
xmp_tail_b    tail_m   VBP      tail_s   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
xmp_tail_cas  tail     VBPC     tail_m   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=8  ad=0.29 as=0.29 pd=2.58  ps=2.58   $ density of the unit cascode
xmp_in_tap    decide   tap      tail     VIN  sky130_fd_pr__pfet_g5v0d10v5 w=8    l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ weak inversion, offset well under the 7 mV window
xmp_in_ref    mirror   REF      tail     VIN  sky130_fd_pr__pfet_g5v0d10v5 w=8    l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_mirror    mirror   mirror   GND      GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4  ad=0.29 as=0.29 pd=2.58  ps=2.58
xmn_decide    decide   mirror   GND      GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4  ad=0.29 as=0.29 pd=2.58  ps=2.58

* ------------------------------------------------------------
* Floor
* ------------------------------------------------------------

* A coarse VIN threshold at one NMOS VGS over 0.35 of VIN, so that an
* absent or rising REF cannot open VIN_OK at low VIN.
xmp_floor     floor_s  VBP      VIN      VIN  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 0.25 uA, as the tail
xmp_floor_b   floor_m  VBP      floor_s  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
xmp_floor_cas low_vin  VBPC     floor_m  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=8  ad=0.29 as=0.29 pd=2.58  ps=2.58
xmn_floor     low_vin  floor_tap GND     GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4  ad=0.29 as=0.29 pd=2.58  ps=2.58

* ------------------------------------------------------------
* Ready node
* ------------------------------------------------------------

* ready is lifted only by the bias, and either hold device pulls it down.
* The weak sink is gated from the divider at a quarter of VIN, so it holds
* ready at GND by a channel current wherever the bias has not started.
xmp_ready     ready_s  VBP      VIN      VIN  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 0.25 uA
xmp_ready_b   ready_m  VBP      ready_s  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
xmp_ready_cas ready    VBPC     ready_m  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=8  ad=0.29 as=0.29 pd=2.58  ps=2.58
xmn_hold_cmp  ready    decide   GND      GND  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4  ad=0.58 as=0.58 pd=4.58  ps=4.58   $ twice the mirror, balanced at 0.25 uA
xmn_hold_low  ready    low_vin  GND      GND  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
xmn_sink_1    ready    mid_02    sink_1   GND  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ six in series, well under the 0.25 uA lift at every corner
xmn_sink_2    sink_1   mid_02    sink_2   GND  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_sink_3    sink_2   mid_02    sink_3   GND  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_sink_4    sink_3   mid_02    sink_4   GND  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_sink_5    sink_4   mid_02    sink_5   GND  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_sink_6    sink_5   mid_02    GND      GND  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------
* Output
* ------------------------------------------------------------
xmp_ok_b      ok_b     ready    VIN      VIN  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_ok_b      ok_b     ready    GND      GND  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_ok        VIN_OK   ok_b     VIN      VIN  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ok        VIN_OK   ok_b     GND      GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------
cwire_tap     tap      GND  5f
cwire_ready   ready    GND  5f
cwire_ok      VIN_OK   GND  10f

.ends vin_monitor
