comparator: trip points, trip delays and supply current of the comparator alone
* ------------------------------------------------------------
* comparator.spice  comparator block at scaled bias
* ------------------------------------------------------------
* Run it from the project root (ngspice -b benches/comparator.spice).
* Other corners are run from a copy with the .lib line, the temperature
* and the parameters edited.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include spice/hysteretic_comparator.spice
.include spice/drive_buffer.spice
.param vdd=5.0 bias=1.0 rise=6.2 fall=14
.param t_up={28/rise*1u} t_down={28/fall*1u}
.option method=gear

* ------------------------------------------------------------
* Supplies
* ------------------------------------------------------------
* The comparator has a source of its own, so its supply current is read
* alone.
vcomp   VIN      0 {vdd}
vthr    VTHR     0 {vdd}
vbench  VBENCH   0 {vdd}
vref    REF_SOURCE 0 0.21
rref    REF_SOURCE REF 10k

* ------------------------------------------------------------
* Bias lines at bias times nominal
* ------------------------------------------------------------
* Diodes of the reference's own sizes fed by ideal currents.
ivbp    VBP     0      {10u*bias}
xbp     bp_mid  VBP    VBENCH VBENCH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbpc    VBP     VBPC   bp_mid VBENCH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2  ad=2.9 as=2.9 pd=20.58 ps=20.58
ivbpc   VBPC    0      {2u*bias}
xbpa    VBPC    VBPC   VBENCH VBENCH sky130_fd_pr__pfet_g5v0d10v5 w=0.9 l=20 ad=0.26 as=0.26 pd=2.38 ps=2.38

ivbn    VBENCH  VBN    {10u*bias}
xbnc    VBN     VBNC   bn_mid 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2  ad=1.45 as=1.45 pd=10.58 ps=10.58
xbn     bn_mid  VBN    0      0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
ivbnc   VBENCH  VBNC   {2u*bias}
xbnb    VBNC    VBNC   0      0 sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=20 ad=0.14 as=0.14 pd=1.54 ps=1.54

* ------------------------------------------------------------
* Sensor stand-in
* ------------------------------------------------------------
* V(SENSE) is the drop at the sense resistor. It is forced across a
* replica of R1, and that current is copied into ISNS, so ISNS is
* V(SENSE)/R1 as from the sensor, without its lag.
* Triangle from the lower-trip state, rise and fall in mV/us.
vsense  SENSE   0 dc 0.2 pwl(0 0.186 2u 0.186 {2u+t_up} 0.214 {2u+t_up+t_down} 0.186
+ {2u+2*t_up+t_down} 0.214 {2u+2*t_up+2*t_down} 0.186)
esense  R1_FORCE 0 SENSE 0 1
vr1     R1_FORCE r1_00 0
xr1_01  r1_00 r1_01 0 sky130_fd_pr__res_high_po w=3 l=18
xr1_02  r1_01 r1_02 0 sky130_fd_pr__res_high_po w=3 l=18
xr1_03  r1_02 r1_03 0 sky130_fd_pr__res_high_po w=3 l=18
xr1_04  r1_03 r1_04 0 sky130_fd_pr__res_high_po w=3 l=18
xr1_05  r1_04 r1_05 0 sky130_fd_pr__res_high_po w=3 l=18
xr1_06  r1_05 r1_06 0 sky130_fd_pr__res_high_po w=3 l=18
xr1_07  r1_06 r1_07 0 sky130_fd_pr__res_high_po w=3 l=18
xr1_08  r1_07 r1_08 0 sky130_fd_pr__res_high_po w=3 l=18
xr1_09  r1_08 r1_09 0 sky130_fd_pr__res_high_po w=3 l=18
xr1_10  r1_09 r1_10 0 sky130_fd_pr__res_high_po w=3 l=18
xr1_11  r1_10 r1_11 0 sky130_fd_pr__res_high_po w=3 l=18
xr1_12  r1_11 r1_12 0 sky130_fd_pr__res_high_po w=3 l=18
xr1_13  r1_12 r1_13 0 sky130_fd_pr__res_high_po w=3 l=18
xr1_14  r1_13 r1_14 0 sky130_fd_pr__res_high_po w=3 l=18
xr1_15  r1_14 r1_15 0 sky130_fd_pr__res_high_po w=3 l=18
xr1_16  r1_15 r1_16 0 sky130_fd_pr__res_high_po w=3 l=18
xr1_17  r1_16 r1_17 0 sky130_fd_pr__res_high_po w=3 l=18
xr1_18  r1_17 r1_18 0 sky130_fd_pr__res_high_po w=3 l=18
xr1_19  r1_18 0     0 sky130_fd_pr__res_high_po w=3 l=18
fisns   0 ISNS vr1 1
cisns   ISNS 0 40f

* ------------------------------------------------------------
* Comparator and its loads
* ------------------------------------------------------------
vforce_en  FORCE_EN  0 dc 0
vforce_val FORCE_VAL 0 dc 0
xdut    VIN 0 VBP VBPC VBN REF ISNS FORCE_EN FORCE_VAL VIN COMP HYS hysteretic_comparator
xdrive  VBENCH 0 COMP VBENCH VBENCH DRV drive_buffer
cdrv    DRV  0 1p
cmux    COMP 0 15f
cmuxh   HYS  0 15f

* Threshold of the first inverter, for reading the gain node. Its sizes
* must follow xp4 and xn4.
xth_p   THRESHOLD THRESHOLD VTHR VTHR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xth_n   THRESHOLD THRESHOLD 0   0   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

.control
set num_threads=1
op
let vdd = v(vin)
let half = vdd/2
set vdd = "$&vdd"
set half = "$&half"
save v(sense) v(comp) v(drv) v(isns) v(ref) i(vcomp) v(threshold) v(xdut.gain_out) v(xdut.trip_ref)
+ v(xdut.dec_out) v(xdut.dec_mirror) v(xdut.gain_inv) v(xdut.comp_b) v(xdut.pre_sense) v(xdut.pre_ref) v(hys)

* static upper trip, M10 forced on
alter vforce_en dc=$vdd
alter vforce_val dc=$vdd
dc vsense 0.200 0.220 0.0001
meas dc static_high when v(comp)=$half fall=1
set static_high = "$&static_high"

* static lower trip, M10 forced off
alter vforce_val dc=0
dc vsense 0.200 0.180 -0.0001
meas dc static_low when v(comp)=$half rise=1
set static_low = "$&static_low"

* normal mode on the triangle
alter vforce_en dc=0
tran 1n 32u 0 5n
meas tran cross_high  when v(sense)=$static_high rise=1
meas tran comp_fall   when v(comp)=$half fall=1
meas tran cross_low   when v(sense)=$static_low fall=1
meas tran comp_rise   when v(comp)=$half rise=1
meas tran cross_high2 when v(sense)=$static_high rise=2
meas tran comp_fall2  when v(comp)=$half fall=2
meas tran peak      when v(sense)=0.2135 rise=1
let before_high = cross_high - 200n
let before_low  = cross_low - 200n
meas tran gain_rest_on  find v(xdut.gain_out) at=1.9u
meas tran gain_rest_off find v(xdut.gain_out) at=$&peak
meas tran gain_on   find v(xdut.gain_out) at=$&before_high
meas tran gain_off  find v(xdut.gain_out) at=$&before_low
meas tran thr       find v(threshold) at=1.9u
meas tran supply_rest_on  avg i(vcomp) from=1.5u to=1.9u
meas tran supply_rest_off find i(vcomp) at=$&peak
meas tran supply_on  avg i(vcomp) from=$&before_high to=$&cross_high
meas tran supply_off avg i(vcomp) from=$&before_low to=$&cross_low

* A third falling or rising COMP edge is a double edge at a trip.
meas tran extra_fall when v(comp)=$half fall=3
meas tran extra_rise when v(comp)=$half rise=3
let td_high_ns  = (comp_fall - cross_high)*1e9
let td_low_ns   = (comp_rise - cross_low)*1e9
let td_high2_ns = (comp_fall2 - cross_high2)*1e9
let high_mv = $static_high*1e3
let low_mv  = $static_low*1e3
let hys_mv  = high_mv - low_mv
let rest_on_mv  = (gain_rest_on - thr)*1e3
let rest_off_mv = (gain_rest_off - thr)*1e3
let gain_on_mv  = (gain_on - thr)*1e3
let gain_off_mv = (gain_off - thr)*1e3
let rest_on_ua  = -supply_rest_on*1e6
let rest_off_ua = -supply_rest_off*1e6
let near_on_ua  = -supply_on*1e6
let near_off_ua = -supply_off*1e6
print high_mv low_mv hys_mv td_high_ns td_low_ns td_high2_ns rest_on_mv rest_off_mv gain_on_mv gain_off_mv
print rest_on_ua rest_off_ua near_on_ua near_off_ua
wrdata build/comparator_wave.txt v(sense) v(comp) v(xdut.gain_out) v(xdut.trip_ref) v(xdut.dec_out) v(xdut.dec_mirror) v(xdut.comp_b) v(threshold) v(xdut.gain_inv)
.endc

.end
