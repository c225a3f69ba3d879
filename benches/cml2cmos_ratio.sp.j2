cml2cmos duty loop's reference ratio: an ideal {{ duty }} % square wave on LO against the 3:1 reference
{% include "cml2cmos_point.sp.j2" %}
.include {{ netlist }}

* The ideal source overrides the cell's own LO inverter, so the sensed node sees an exact duty.
XDUT INP INN LO LOB IREF VDD VSS cml2cmos
VDD VDD 0 {vdd}
VVSS VSS 0 0
IREF IREF VSS {{ iref }}
VINP INP 0 {{ input_cm }}
VINN INN 0 {{ input_cm }}
VLO LO 0 pulse(0 {vdd} 0 20p 20p {{ high_time }} 500p)

.control
set num_threads=1
tran 10p 30n
* the last 8 periods on a 10 ps grid
linearize v(xdut.senp) v(xdut.refp)
let difference_mv = mean(v(xdut.senp)[2600,2999] - v(xdut.refp)[2600,2999]) * 1000
print difference_mv
.endc
.end
