{%- macro device(name, drain, gate, kind, size, units) -%}
{%- set supply = "VDD" if kind == "pmos" else "VSS" -%}
{%- set fingers = ((units / size.per_finger) | round(0, "ceil")) | int -%}
{{ name }} {{ drain }} {{ gate }} {{ supply }} {{ supply }} sg13_lv_{{ kind }} w={{ "%g" % (size.w * units) }}u l={{ "%g" % p.unit.l }}u ng={{ fingers }} m=1
{%- endmacro -%}
* {{ p.cell.name }}: the select drivers of both axes, rendered from cells/code_drivers.toml
* Each bit: the SB inverter and the splitter take the bit, the S inverter takes the splitter's output.
.subckt {{ p.cell.name }}
{%- for axis in ("I", "Q") %}
+ {% for bit in p.bit %}D{{ axis }}{{ bit.index }} {% endfor %}
{%- endfor %}
{%- for axis in ("I", "Q") %}
+ {% for bit in p.bit %}{{ bit.s.format(axis=axis) }} {{ bit.sb.format(axis=axis) }} {% endfor %}
{%- endfor %}
+ VDD VSS
{%- for axis in ("I", "Q") %}
{%- for bit in p.bit %}
{%- set name = "X" ~ axis ~ bit.index -%}
{%- set input = "D" ~ axis ~ bit.index -%}
{%- set inner = "DN" ~ axis ~ bit.index -%}
{%- set s = bit.s.format(axis=axis) -%}
{%- set sb = bit.sb.format(axis=axis) %}
* axis {{ axis }}, bit {{ bit.index }}: {{ bit.units }} unit{{ "s" if bit.units > 1 }} of load ({{ bit.cells }} x {{ bit.load }})
{{ device(name ~ "_SBP", sb, input, "pmos", p.unit.out_p, bit.units) }}
{{ device(name ~ "_SBN", sb, input, "nmos", p.unit.out_n, bit.units) }}
{{ device(name ~ "_DNP", inner, input, "pmos", p.unit.split_p, bit.units) }}
{{ device(name ~ "_DNN", inner, input, "nmos", p.unit.split_n, bit.units) }}
{{ device(name ~ "_SP", s, inner, "pmos", p.unit.out_p, bit.units) }}
{{ device(name ~ "_SN", s, inner, "nmos", p.unit.out_n, bit.units) }}
{%- endfor %}
{%- endfor %}
.ends
