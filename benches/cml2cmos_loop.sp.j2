cml2cmos duty loop, side P: {{ "a step of %g uA into the reference" % (step * 1e6) if analysis == "step" else "amplifier response with the loop opened for AC" }}
{% include "cml2cmos_point.sp.j2" %}

* The cell is flattened here, so that the bench can reach its inner nodes.
{{ body }}
XLO YLO LO VDD VSS sg13g2_inv_4
XLOB YLOB LOB VDD VSS sg13g2_inv_4
VDD VDD 0 {vdd}
VVSS VSS 0 0
IREF IREF VSS {{ iref }}
XCM CMP CMN VDD VSS loads
ICMP CMP VSS {{ load_current }}
ICMN CMN VSS {{ load_current }}
ECM CM VSS CMP VSS 1
{%- if analysis == "step" %}
VINP INP CM sin(0 0.05 2G)
VINN INN CM sin(0 -0.05 2G)
* {{ "%g" % (step * 1e6) }} uA raises the reference by about 3R/4 times the current
ISTEP VSS REFP pwl(0 0 {{ step_time }} 0 {{ step_time + 1e-10 }} {{ step }})
{%- else %}
VINP INP CM 0
VINN INN CM 0
* LO reaches the sensing resistor through a choke for DC only, and x drives it for AC
LBREAK LO LOS 1e6
CBREAK X LOS 1
VX X 0 dc 0 ac 1
{%- endif %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{%- if analysis == "step" %}
tran 10p {{ stop }}
wrdata loop_step.txt v(lo) v(ctlp) v(vdd)
{%- else %}
ac dec 20 100 2e9
wrdata loop_ac.txt v({{ gate }}) v(los)
{%- endif %}
.endc
.end
