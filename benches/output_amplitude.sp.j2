rotator_sum output amplitude bench, {{ corner.name }} ({{ corner.mos }}, {{ corner.res }}) at {{ corner.temperature }} C and {{ corner.supply }} V, {{ "cells as extracted" if extracted else "schematic cells" }}
* the core on the schematic tail array, with ideal bias and select levels and lumped output wiring

.lib {{ models }}/cornerMOSlv.lib {{ corner.mos }}
.lib {{ models }}/cornerRES.lib {{ corner.res }}
{%- for netlist in netlists %}
.include {{ netlist }}
{%- endfor %}
.temp {{ corner.temperature }}
.options itl1=200 itl2=100

XDUT {{ core_ports | join(" ") }} rotator_sum
XTA {{ array_ports | join(" ") }} tail_array

* bias, replica gate and supply
IBIAS VDD IBIAS {{ bias }}
VCM VCM 0 {{ common_mode }}
VDD VDD 0 {{ corner.supply }}
VVSS VSS 0 0

* output wiring, lumped
{%- for name, first, second, value, about in capacitors %}
{{ name }} {{ first }} {{ second }} {{ value }} $ {{ about }}
{%- endfor %}

* select lines, set for each code below
{%- for port in selects %}
V{{ port }} {{ port }} 0 0
{%- endfor %}

* inputs: a sine of {{ swing }} V peak on each side, Q lagging I, and a unit differential .ac signal on each axis
VIP IP 0 DC {{ common_mode }} AC 0.5 SIN({{ common_mode }} {{ swing }} {{ frequency }} 0 0 0)
VIN IN 0 DC {{ common_mode }} AC 0.5 180 SIN({{ common_mode }} {{ swing }} {{ frequency }} 0 0 180)
VQP QP 0 DC {{ common_mode }} AC 0.5 -90 SIN({{ common_mode }} {{ swing }} {{ frequency }} 0 0 -90)
VQN QN 0 DC {{ common_mode }} AC 0.5 90 SIN({{ common_mode }} {{ swing }} {{ frequency }} 0 0 90)

.control
set num_threads=1
set numdgt=8
{%- if transient %}
save v(outp) v(outn)
{%- for device, probe in devices %}
save {{ probe }}[vds] {{ probe }}[vdss]
{%- endfor %}
{%- endif %}

* smallest code, entry {{ small.number }}: g_I = {{ small.gain_i }}, g_Q = {{ small.gain_q }}
{%- for port, volts in small.levels %}
alter v{{ port | lower }} dc = {{ volts }}
{%- endfor %}
ac lin 1 {{ frequency }} {{ frequency }}
let ac_magnitude = mag(v(outp) - v(outn))
print ac_magnitude
{%- if transient %}
* Only the last {{ read_cycles }} cycles are stored, so the whole vector is the window read.
tran {{ step }} {{ stop }} {{ start }} {{ step }}
let amplitude_small = vecmax(v(outp) - v(outn)) - vecmin(v(outp) - v(outn))
print amplitude_small

* largest code, entry {{ large.number }}: g_I = {{ large.gain_i }}, g_Q = {{ large.gain_q }}
{%- for port, volts in large.levels %}
alter v{{ port | lower }} dc = {{ volts }}
{%- endfor %}
tran {{ step }} {{ stop }} {{ start }} {{ step }}
let amplitude_large = vecmax(v(outp) - v(outn)) - vecmin(v(outp) - v(outn))
let common_mode = mean(v(outp) + v(outn)) / 2
print amplitude_large common_mode

* the lowest VDS - vdss of every conducting pair device over the window
{%- for device, probe in devices %}
let {{ device }} = vecmin({{ probe }}[vds] - {{ probe }}[vdss])
print {{ device }}
{%- endfor %}
{%- endif %}
.endc

.end
