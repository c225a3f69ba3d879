rotator_core schematic phase bench, {{ entries | length }} table codes at {{ frequency }} Hz
* ideal bias, code bits and inputs, I at 0 deg and Q at -90 deg, tt corner at 27 C

.lib {{ models }}/cornerMOSlv.lib mos_tt
.lib {{ models }}/cornerRES.lib res_typ
{%- for netlist in netlists %}
.include {{ netlist }}
{%- endfor %}
.temp 27
.options itl1=200 itl2=100

XDUT {{ ports | join(" ") }} rotator_core

* bias, sunk by the block from the supply
IBIAS VDD IBIAS {{ bias }}

* code bits, set for each code below
{%- for port in bits %}
V{{ port }} {{ port }} 0 0
{%- endfor %}

* supply and inputs: each axis a unit differential signal, Q lagging I
VDD VDD 0 {{ supply }}
VVSS VSS 0 0
VIP IP 0 {{ common_mode }} AC 0.5
VIN IN 0 {{ common_mode }} AC 0.5 180
VQP QP 0 {{ common_mode }} AC 0.5 -90
VQN QN 0 {{ common_mode }} AC 0.5 90

.control
set num_threads=1
set numdgt=8
{%- for entry in entries %}

* entry {{ entry.number }}: g_I = {{ entry.gain_i }}, g_Q = {{ entry.gain_q }}
{%- for port, volts in entry.levels %}
alter v{{ port | lower }} dc = {{ volts }}
{%- endfor %}
ac lin 1 {{ frequency }} {{ frequency }}
let output = v(outp) - v(outn)
let real_{{ entry.number }} = real(output)
let imag_{{ entry.number }} = imag(output)
print real_{{ entry.number }} imag_{{ entry.number }}
{%- if loop.first %}

* at entry 1: operating point, one conducting pair device, and the gain at 1 kHz
op
let common_mode = (v(outp) + v(outn)) / 2
let supply_current = -i(vdd)
let sense = v(xdut.vcm)
print common_mode supply_current sense
{%- if probe %}
let gm_probe = @n.xdut.{{ probe }}.nsg13_lv_nmos[gm]
let gds_probe = @n.xdut.{{ probe }}.nsg13_lv_nmos[gds]
print gm_probe gds_probe
{%- endif %}
ac lin 1 1k 1k
let low = v(outp) - v(outn)
let low_magnitude = mag(low)
print low_magnitude
{%- endif %}
{%- endfor %}
.endc

.end
