{{ cell }} unit bench, {% for port, volts in controls %}{{ port }}={{ volts }} V{{ ", " if not loop.last }}{% endfor %}
* the cell between ideal loads and an ideal tail sink, tt corner at 27 C

{% include "selector_circuit.sp.j2" %}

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
