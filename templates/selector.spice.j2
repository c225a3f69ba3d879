{%- set unit = p.unit -%}
{%- set halves = 2 * p.cell.weight -%}
{%- set switch = "w=%gu l=%gu ng=1 m=%d" % (unit.switch_half_w, unit.switch_l, halves) -%}
{%- set pair = "w=%gu l=%gu ng=1 m=%d" % (unit.pair_half_w, unit.pair_l, halves) -%}
* {{ p.cell.name }}: polarity selector of weight {{ p.cell.weight }}, rendered from cells/selector.toml
{%- if p.cell.get("dump", false) %}
.subckt {{ p.cell.name }} TAIL DX DXB INP INN OUTP OUTN VSS
* tail switches: A is held off, B gives -1, the dump switch takes the current otherwise
XSA CA VSS TAIL VSS sg13_lv_nmos {{ switch }}
XSB CB DX TAIL VSS sg13_lv_nmos {{ switch }}
XSD CD DXB TAIL VSS sg13_lv_nmos {{ switch }}
{%- else %}
.subckt {{ p.cell.name }} TAIL S SB INP INN OUTP OUTN VSS
* tail switches
XSA CA S TAIL VSS sg13_lv_nmos {{ switch }}
XSB CB SB TAIL VSS sg13_lv_nmos {{ switch }}
{%- endif %}
* pair A, straight
XPA1 OUTP INP CA VSS sg13_lv_nmos {{ pair }}
XPA2 OUTN INN CA VSS sg13_lv_nmos {{ pair }}
* pair B, crossed
XPB1 OUTN INP CB VSS sg13_lv_nmos {{ pair }}
XPB2 OUTP INN CB VSS sg13_lv_nmos {{ pair }}
{%- if p.cell.get("dump", false) %}
* dump pair, both gates on the input midpoint
XPD1 OUTP VM CD VSS sg13_lv_nmos {{ pair }}
XPD2 OUTN VM CD VSS sg13_lv_nmos {{ pair }}
XR1 INP VM VSS rppd w={{ "%g" % p.midpoint.w }}u l={{ "%g" % p.midpoint.l }}u m=1 b=0
XR2 VM INN VSS rppd w={{ "%g" % p.midpoint.w }}u l={{ "%g" % p.midpoint.l }}u m=1 b=0
{%- endif %}
.ends
