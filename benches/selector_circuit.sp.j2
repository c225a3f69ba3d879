{#- the circuit under every selector bench -#}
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
