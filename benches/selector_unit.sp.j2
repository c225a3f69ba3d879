{{ cell }} unit bench, {% for port, volts in controls %}{{ port }}={{ volts }} V{{ ", " if not loop.last }}{% endfor %}
* the cell between ideal loads and an ideal tail sink, tt corner at 27 C

.lib {{ models }}/cornerMOSlv.lib mos_tt
.lib {{ models }}/cornerRES.lib res_typ
.include {{ netlist }}
.temp 27
.options itl1=200 itl2=100

* cell under test
XDUT TAIL {% for port, volts in controls %}{{ port }} {% endfor %}INP INN OUTP OUTN 0 {{ cell }}

* tail, loads and supply
ITAIL TAIL 0 {{ tail_current }}
RLP VDD OUTP {{ load }}
RLN VDD OUTN {{ load }}
VDD VDD 0 {{ supply }}

* select lines
{%- for port, volts in controls %}
V{{ port }} {{ port }} 0 {{ volts }}
{%- endfor %}

* inputs, opposite halves of a unit differential signal
VINP INP 0 {{ common_mode }} AC 0.5
VINN INN 0 {{ common_mode }} AC 0.5 180

.control
set num_threads=1
set numdgt=8

* operating point
op
let common_mode = (v(outp) + v(outn)) / 2
print common_mode
{%- for device in pairs %}
let gm_{{ device }} = @n.xdut.{{ device }}.nsg13_lv_nmos[gm]
let gds_{{ device }} = @n.xdut.{{ device }}.nsg13_lv_nmos[gds]
print gm_{{ device }} gds_{{ device }}
{%- endfor %}

* differential gain at 1 kHz
ac lin 1 1k 1k
let gain = real((v(outp) - v(outn)) / (v(inp) - v(inn)))
print gain
.endc

.end
