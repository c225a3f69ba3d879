{#- the kit's models at one point of the operating range, and the cells the comparator benches use -#}
.lib {{ models }}/cornerMOSlv.lib mos_{{ point.process }}
.lib {{ models }}/cornerRES.lib res_{{ point.res }}
.lib {{ models }}/cornerCAP.lib cap_typ
.include {{ stdcells }}
.include {{ loads }}
.temp {{ point.temp }}
.param vdd={{ point.vdd }}
{%- if klu %}
.options klu
{%- endif %}
