* Converter bench surroundings
* A deck that includes this defines vin_drive, vin1_drive and vin2_drive (its input sources),
* the supply VDD, the pins SEL0, SEL1 and PD, and the code parameters gt0..gt4 and zt0..zt4
* (1 for a pin at VDD), and instantiates the converter. harness_pins.sp holds the usual pins.

* Inputs through the sensors' 10 kohm
rin vin_drive VIN0 10k
rin1 vin1_drive VIN1 10k
rin2 vin2_drive VIN2 10k

* Reference through 100 ohm
vref_drive vref_drive 0 1.5
rref vref_drive VREF 100

* ADC input: 5 kohm to 1.65 V and 1 pF
* The load resistor is made noiseless so that .noise reports the converter's own current noise.
vam IOUT iout_load 0
rload iout_load load_mid 5k noisy=0
vload load_mid 0 1.65
cload iout_load 0 1p

* Code pins strapped to the supply
egt0 GT0 0 VDD 0 {gt0}
egt1 GT1 0 VDD 0 {gt1}
egt2 GT2 0 VDD 0 {gt2}
egt3 GT3 0 VDD 0 {gt3}
egt4 GT4 0 VDD 0 {gt4}
ezt0 ZT0 0 VDD 0 {zt0}
ezt1 ZT1 0 VDD 0 {zt1}
ezt2 ZT2 0 VDD 0 {zt2}
ezt3 ZT3 0 VDD 0 {zt3}
ezt4 ZT4 0 VDD 0 {zt4}

* Ground
vss VSS 0 0
