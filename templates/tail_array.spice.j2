{%- set tail = "w=%gu l=%gu ng=%d" % (p.tail.half_w, p.tail.l, p.tail.fingers) -%}
{%- set ports = [] -%}
{%- for axis in ("I", "Q") %}{% for group in p.group %}{% set _ = ports.append("T" ~ axis ~ group.suffix) %}{% endfor %}{% endfor -%}
* {{ p.cell.name }}: unit tails of both axes and their replica reference, rendered from cells/tail_array.toml
.subckt {{ p.cell.name }} {{ ports | join(" ") }} IBIAS VCM VDD VSS
* reference leg: replica pair source and replica switch above the diode halves, so that the
* reference sees the tails' drain voltage
XRP IBIAS VCM REFS VSS sg13_lv_nmos w={{ "%g" % p.replica.pair_half_w }}u l={{ "%g" % p.replica.pair_l }}u ng=1 m=2
XRW REFS VDD REFD VSS sg13_lv_nmos w={{ "%g" % p.replica.switch_half_w }}u l={{ "%g" % p.replica.switch_l }}u ng=1 m=2
XREF REFD IBIAS VSS VSS sg13_lv_nmos w={{ "%g" % p.reference.half_w }}u l={{ "%g" % p.tail.l }}u ng={{ p.reference.fingers }} m=2
{%- for axis in ("I", "Q") %}
* axis {{ axis }} tails, two halves a unit
{%- for group in p.group %}
XT{{ axis }}{{ group.suffix }} T{{ axis }}{{ group.suffix }} IBIAS VSS VSS sg13_lv_nmos {{ tail }} m={{ 2 * group.units }}
{%- endfor %}
{%- endfor %}
.ends
