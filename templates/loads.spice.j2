{%- set segment = "w=%gu l=%gu m=1 b=0" % (p.load.w, p.load.l) -%}
* {{ p.cell.name }}: the rppd loads of OUTP and OUTN, {{ p.load.segments }} segments in parallel a side, rendered from cells/loads.toml
.subckt {{ p.cell.name }} OUTP OUTN VDD VSS
{%- for index in range(1, p.load.segments + 1) %}
XRP{{ index }} VDD OUTP VSS rppd {{ segment }}
XRN{{ index }} VDD OUTN VSS rppd {{ segment }}
{%- endfor %}
.ends
