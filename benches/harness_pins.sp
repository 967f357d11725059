* Converter pins at rest
* Channel 0 selected and running; the unselected sensors held at mid-scale.

* Unselected inputs at 1.5 V
vin1_drive vin1_drive 0 1.5
vin2_drive vin2_drive 0 1.5

* SEL = 0, PD = 0
vsel0 SEL0 0 0
vsel1 SEL1 0 0
vpd PD 0 0
