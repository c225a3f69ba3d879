cml2cmos supply step: {{ "%g" % (step * 1000) }} mV on VDD with a 1 ns edge at {{ step_time }} s, inputs through the rotator's loads
{% include "cml2cmos_point.sp.j2" %}
.include {{ netlist }}
.param vstep={{ step }}

* As in the block, the inputs hang from VDD through the loads, which carry the core's current
* and a 2 GHz current of 50 mV peak on each pin, so their common mode follows the supply.
XDUT INP INN LO LOB IREF VDD VSS cml2cmos
XLO YLO LO VDD VSS sg13g2_inv_4
XLOB YLOB LOB VDD VSS sg13g2_inv_4
XIN INP INN VDD VSS loads
IINP INP VSS sin({{ load_current }} {{ -signal_current }} 2G)
IINN INN VSS sin({{ load_current }} {{ signal_current }} 2G)
VDD VDD 0 pwl(0 {vdd} {{ step_time }} {vdd} {{ step_time + 1e-9 }} {vdd + vstep})
VVSS VSS 0 0
IREF IREF VSS {{ iref }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {{ stop }}
wrdata supply_stepped.txt v(lo) v(lob) v(vdd)
alterparam vstep=0
reset
tran 10p {{ stop }}
wrdata supply_steady.txt v(lo) v(lob) v(vdd)
.endc
.end
