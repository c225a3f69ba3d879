tail_array DC bench, {{ corner }} at {{ temperature }} C and {{ supply }} V, {{ samples | length }} run{{ "s" if samples | length > 1 }}
* the tail array under the selector cells of both axes, with ideal loads, bias and select levels

.lib {{ models }}/cornerMOSlv.lib {{ corner }}
.lib {{ models }}/cornerRES.lib res_typ
{%- for netlist in netlists %}
.include {{ netlist }}
{%- endfor %}
.temp {{ temperature }}
.options itl1=200 itl2=100

XTA {{ array_ports | join(" ") }} tail_array

* a 0 V source from each selector's TAIL down to its group's port, to read the group's current
{%- for port in tails %}
V{{ port }} {{ port }}_CELL {{ port }} 0
{%- endfor %}

* selector cells, wired as in the rotator core
{%- for name, nodes, cell in selectors %}
{{ name }} {{ nodes | join(" ") }} {{ cell }}
{%- endfor %}

* loads
RLP VDD OUTP {{ load }}
RLN VDD OUTN {{ load }}

* bias, replica gate and supply
IBIAS VDD IBIAS {{ bias }}
VCM VCM 0 {{ common_mode }}
VDD VDD 0 {{ supply }}
VVSS VSS 0 0

* inputs at the common mode
{%- for port in inputs %}
V{{ port }} {{ port }} 0 {{ common_mode }}
{%- endfor %}

* select levels
{%- for port, volts in levels %}
V{{ port }} {{ port }} 0 {{ volts }}
{%- endfor %}

.control
set num_threads=1
set numdgt=8
{%- for sample in samples %}
{%- if sample.seed is not none %}

* seed {{ sample.seed }}: reset expands the circuit again, which draws the kit's agauss mismatch anew
setseed {{ sample.seed }}
reset
{%- endif %}
op
let ibias{{ sample.suffix }} = v(ibias)
let refd{{ sample.suffix }} = v(xta.refd)
print ibias{{ sample.suffix }} refd{{ sample.suffix }}
{%- for port in tails %}
{%- set device = "@n.xta.x" ~ (port | lower) ~ ".nsg13_lv_nmos" %}
let current_{{ port | lower }}{{ sample.suffix }} = i(v{{ port | lower }})
let vds_{{ port | lower }}{{ sample.suffix }} = {{ device }}[vds]
let vdss_{{ port | lower }}{{ sample.suffix }} = {{ device }}[vdss]
print current_{{ port | lower }}{{ sample.suffix }} vds_{{ port | lower }}{{ sample.suffix }} vdss_{{ port | lower }}{{ sample.suffix }}
{%- endfor %}
{%- endfor %}
.endc

.end
