sensor_block: drawn sensor alone, gain error and lag at the upper trip
* ------------------------------------------------------------
* sensor_block.spice  sensor gain error and lag into R4
* ------------------------------------------------------------
.include $ROOT/spice/bias_reference.spice
.param vdd=5.0

* ------------------------------------------------------------
* Supply, bias and sense drop
* ------------------------------------------------------------
vsupply  supply  0    {vdd}
rsupply  supply  VIN  20m
csupply  VIN     0    10u
xbias    VIN 0 VBP VBPC VBN VBNC bias_reference

* 0.21 V for the operating point, then a 6.2 mV/us ramp through it
vsense   VIN CS dc 0.21 pwl(0 0.19 5u 0.19 11.452u 0.23)

* ------------------------------------------------------------
* Sensor and its R4 load with M10 on
* ------------------------------------------------------------
xfront   VIN CS 0 VBN VBNC A D  sensor_front
xoutput  VIN A D ISNS 0         sensor_output

xr4_01 ISNS   r4_01  0 sky130_fd_pr__res_high_po w=3 l=18
xr4_02 r4_01  r4_02  0 sky130_fd_pr__res_high_po w=3 l=18
xr4_03 r4_02  r4_03  0 sky130_fd_pr__res_high_po w=3 l=18
xr4_04 r4_03  r4_04  0 sky130_fd_pr__res_high_po w=3 l=18
xr4_05 r4_04  r4_05  0 sky130_fd_pr__res_high_po w=3 l=18
xr4_06 r4_05  r4_06  0 sky130_fd_pr__res_high_po w=3 l=18
xr4_07 r4_06  r4_07  0 sky130_fd_pr__res_high_po w=3 l=18
xr4_08 r4_07  r4_08  0 sky130_fd_pr__res_high_po w=3 l=18
xr4_09 r4_08  r4_09  0 sky130_fd_pr__res_high_po w=3 l=18
xr4_10 r4_09  r4_10  0 sky130_fd_pr__res_high_po w=3 l=18
xr4_11 r4_10  r4_11  0 sky130_fd_pr__res_high_po w=3 l=18
xr4_12 r4_11  r4_12  0 sky130_fd_pr__res_high_po w=3 l=18
xr4_13 r4_12  r4_13  0 sky130_fd_pr__res_high_po w=3 l=18
xr4_14 r4_13  r4_14  0 sky130_fd_pr__res_high_po w=3 l=18
xr4_15 r4_14  r4_15  0 sky130_fd_pr__res_high_po w=3 l=18
xr4_16 r4_15  r4_16  0 sky130_fd_pr__res_high_po w=3 l=18
xr4_17 r4_16  r4_17  0 sky130_fd_pr__res_high_po w=3 l=18
xr4_18 r4_17  r4_18  0 sky130_fd_pr__res_high_po w=3 l=18
xr4_19 r4_18  0      0 sky130_fd_pr__res_high_po w=3 l=18

.control
set num_threads=1
save v(VIN) v(CS) v(ISNS)

* static gain at 0.21 V
op
set static_isns = "$&v(ISNS)"
let gain_err_pct = abs(100*v(ISNS)/(v(VIN) - v(CS)) - 100)
echo "gain_err_pct = $&gain_err_pct"

* ISNS behind the ramp at the static level
tran 2n 11u
let sense = v(VIN) - v(CS)
meas tran t_sense when sense=0.21 rise=1
meas tran t_isns  when v(ISNS)=$static_isns rise=1
let lag_ns = abs(1e9*(t_isns - t_sense))
echo "lag_ns = $&lag_ns"
.endc

.end
