comparator_block: drawn comparator alone, static upper trip
* ------------------------------------------------------------
* comparator_block.spice  static upper trip of the comparator
* ------------------------------------------------------------
.include $ROOT/spice/bias_reference.spice
.param vdd=5.0

* ------------------------------------------------------------
* Supply, bias and reference
* ------------------------------------------------------------
vsupply  supply  0    {vdd}
rsupply  supply  VIN  20m
csupply  VIN     0    10u
xbias    VIN 0 VBP VBPC VBN VBNC bias_reference
vref     refsrc  0    0.21
rref     refsrc  REF  10k
vhalf    HALF    0    {vdd/2}

* ------------------------------------------------------------
* Comparator in the forced upper-trip state, ISNS from a source
* ------------------------------------------------------------
* The sense current comes from a 1 Mohm feed, so the swept source moves
* ISNS by 40 mV per volt through R4.
vfeed    feed    0    5.5
rfeed    feed    ISNS 1meg
xcmp     VIN 0 VBP VBPC VBN REF ISNS VIN VIN VIN COMP HYS hysteretic_comparator
ccomp    COMP    0    50f

.control
set num_threads=1
save v(ISNS) v(REF) v(COMP) v(HALF)

* coarse sweep over the R4 spread of the corners, then a fine one
dc vfeed 3.5 8.5 0.05
meas dc coarse when v(COMP)=v(HALF) fall=1
let fine_start = coarse - 0.05
let fine_stop = coarse + 0.05
dc vfeed $&fine_start $&fine_stop 0.001
let offset = v(ISNS) - v(REF)
meas dc trip_offset find offset when v(COMP)=v(HALF) fall=1
let trip_offset_mv = abs(1000*trip_offset)
echo "trip_offset_mv = $&trip_offset_mv"
.endc

.end
