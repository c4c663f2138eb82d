model_noise: sense noise at the lower trip, M10 off, by .noise
* ------------------------------------------------------------
* model_noise.spice  input-referred noise at the lower trip
* ------------------------------------------------------------
* Run by the model's characterisation, which fills in the @ fields.
* M10 is forced off and no power switch is in the deck, because the
* PDK gives a fully-on 5 V NMOS negative thermal noise.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/led_current_sense.spice
.include @ROOT@/spice/high_side_sensor.spice

* ------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------
vsource SOURCE 0 {vdd}
rsource SOURCE VIN 0.02
cbulk   VIN 0 10u
vlogic  VDD18 0 {vdd18}
vref    REF_SOURCE 0 0.21
rref    REF_SOURCE REF 10k

* ------------------------------------------------------------
* Sense drop at the static lower trip, M10 forced off
* ------------------------------------------------------------
vsense     VIN CS_SOURCE dc @SENSE@ ac 1
rsense     CS_SOURCE CS 0.2
vdrv_en    DRV_EN_SOURCE    0 0
vforce_en  FORCE_EN_SOURCE  0 {vdd18}
vforce_val FORCE_VAL_SOURCE 0 0
vsel       SEL_SOURCE       0 0
rdrv_en    DRV_EN_SOURCE    DRV_EN    50
rforce_en  FORCE_EN_SOURCE  FORCE_EN  50
rforce_val FORCE_VAL_SOURCE FORCE_VAL 50
rsel       SEL_SOURCE       SEL       50

xdut     VIN 0 CS REF VDD18 DRV_EN FORCE_EN FORCE_VAL SEL DRV TESTOUT led_current_sense
ctestout TESTOUT 0 5p
cdrv     DRV 0 1p

.control
set num_threads=1
* Output at the preamplifier's differential output, where the decision is
* made; the input-referred density is taken against the sense drop.
noise v(xdut.xcomp.pre_sense, xdut.xcomp.pre_ref) vsense dec 20 1k 1g 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
setplot noise2
print all > noise_devices.txt
echo noise run done
.endc
.end
