cml2cmos start-up: {{ {"ramp": "VDD and IREF ramped from 0 over 1 us", "low": "every loop node held at 0 V for the operating point", "high": "every loop node held at VDD for the operating point"}[start] }}
{% include "cml2cmos_point.sp.j2" %}

* The cell is flattened here, so that .ic can reach the loop's inner nodes.
{{ body }}
XLO YLO LO VDD VSS sg13g2_inv_4
XLOB YLOB LOB VDD VSS sg13g2_inv_4
VVSS VSS 0 0
{%- if start == "ramp" %}
VDD VDD 0 pwl(0 0 {{ ramp_time }} {vdd})
IREF IREF VSS pwl(0 0 {{ ramp_time }} {{ iref }})
VRAMP RAMP 0 pwl(0 0 {{ ramp_time }} 1)
{%- else %}
VDD VDD 0 {vdd}
IREF IREF VSS {{ iref }}
VRAMP RAMP 0 1
{%- endif %}

* As in the supply step bench, the inputs hang from VDD through the rotator's loads, which carry
* the core's current and a 2 GHz current of 50 mV peak on each pin. Both currents are scaled by
* RAMP, which rises with VDD and IREF in the ramp start and is 1 otherwise.
XIN INP INN VDD VSS loads
BINP INP VSS i = v(ramp) * ({{ load_current }} - {{ signal_current }} * sin(2 * pi * 2e9 * time))
BINN INN VSS i = v(ramp) * ({{ load_current }} + {{ signal_current }} * sin(2 * pi * 2e9 * time))
{%- if start != "ramp" %}

* ngspice holds these nodes for the operating point only and lets them go at t = 0.
.ic {% for node in loop_nodes %}v({{ node }})={{ point.vdd if start == "high" else 0 }}{{ " " if not loop.last }}{% endfor %}
{%- endif %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lo) v(lob) v(vdd)
tran {{ step }} {{ stop }} 0 {{ step }}{{ " uic" if start == "ramp" }}
* The record is written on the grid of the maximum step, about 6.5 MB a simulated microsecond,
* because a grid twice as coarse moved a cycle's duty by up to 0.4 points in a trial at tt.
linearize v(lo) v(lob) v(vdd)
wrdata startup_wave.txt v(lo) v(lob) v(vdd)
.endc
.end
