* Single-unit study bench

* censusgate/corners.py fills in the process, the temperature, the library's unit devices from
* censusgate/units.py and the array targets, and runs the deck in its own folder for the corner study.
* It solves the single unit's targets as the corners file once held them, and drives a single unit
* at the array targets.

.lib cornerMOSlv.lib mos_@process@
.temp @temperature@

* Name the library's unit devices
* Each w is the total width of the unit's fingers.
.param unit_pmos_w=@unit_pmos_w@ unit_pmos_l=@unit_pmos_l@ unit_pmos_fingers=@unit_pmos_fingers@
.param unit_nmos_w=@unit_nmos_w@ unit_nmos_l=@unit_nmos_l@ unit_nmos_fingers=@unit_nmos_fingers@

* Keep the array bias bench's tolerances
.options reltol=1e-6 vntol=1e-9 itl1=200

* Solve the single unit's VDD: Iref into the source of a unit pMOS, gate and drain at 0
Ipmos 0 unit_vdd 100n
XMP 0 0 unit_vdd unit_vdd sg13_lv_pmos w={unit_pmos_w} l={unit_pmos_l} ng={unit_pmos_fingers} m=1

* Solve the single unit's VGG: Iref into a diode-connected unit nMOS
Inmos 0 unit_vgg 100n
XMN unit_vgg unit_vgg 0 0 sg13_lv_nmos w={unit_nmos_w} l={unit_nmos_l} ng={unit_nmos_fingers} m=1

* Drive a unit pMOS, gate and drain at 0, and a diode-connected unit nMOS at the array targets
Vpmos pmos_at_array 0 @array_vdd@
XMPA 0 0 pmos_at_array pmos_at_array sg13_lv_pmos w={unit_pmos_w} l={unit_pmos_l} ng={unit_pmos_fingers} m=1
Vnmos nmos_at_array 0 @array_vgg@
XMNA nmos_at_array nmos_at_array 0 0 sg13_lv_nmos w={unit_nmos_w} l={unit_nmos_l} ng={unit_nmos_fingers} m=1

.control
set num_threads=1
set numdgt=10
op
let unit_pmos_current = -i(Vpmos)
let unit_nmos_current = -i(Vnmos)
print unit_vdd
print unit_vgg
print unit_pmos_current
print unit_nmos_current
.endc

.end
