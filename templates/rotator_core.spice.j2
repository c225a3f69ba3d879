{%- set sense = "w=%gu l=%gu m=1 b=0" % (p.vcm.w, p.vcm.l) -%}
* {{ p.cell.name }}: selector cells of both axes, tail array, loads, code drivers and the common-mode sense, rendered from cells/rotator_core.toml
* Q lags I, and every pair inverts, so the output is -(g_I - j g_Q) in unit gains.
.subckt {{ p.cell.name }} IP IN QP QN DI0 DI1 DI2 DI3 DI4 DQ0 DQ1 DQ2 DQ3 DQ4 IBIAS OUTP OUTN VDD VSS
{%- for axis, positive, negative in (("I", "IP", "IN"), ("Q", "QP", "QN")) %}
{%- set inputs = positive ~ " " ~ negative %}
* axis {{ axis }}: weights 1, 2 and 4, weight 8 as two weight-4 cells on one select pair, and the -1 cell
X{{ axis }}0 T{{ axis }}0 S{{ axis }}0 SB{{ axis }}0 {{ inputs }} OUTP OUTN VSS selector_w1
X{{ axis }}1 T{{ axis }}1 S{{ axis }}1 SB{{ axis }}1 {{ inputs }} OUTP OUTN VSS selector_w2
X{{ axis }}2 T{{ axis }}2 S{{ axis }}2 SB{{ axis }}2 {{ inputs }} OUTP OUTN VSS selector_w4
X{{ axis }}3A T{{ axis }}3A S{{ axis }}3 SB{{ axis }}3 {{ inputs }} OUTP OUTN VSS selector_w4
X{{ axis }}3B T{{ axis }}3B S{{ axis }}3 SB{{ axis }}3 {{ inputs }} OUTP OUTN VSS selector_w4
X{{ axis }}X T{{ axis }}X DX{{ axis }} DXB{{ axis }} {{ inputs }} OUTP OUTN VSS selector_x
{%- endfor %}
* tail array
XTA
{%- for axis in ("I", "Q") %}
+ T{{ axis }}0 T{{ axis }}1 T{{ axis }}2 T{{ axis }}3A T{{ axis }}3B T{{ axis }}X
{%- endfor %}
+ IBIAS VCM VDD VSS tail_array
* loads
XL OUTP OUTN VDD VSS loads
* code drivers
XCD DI0 DI1 DI2 DI3 DI4 DQ0 DQ1 DQ2 DQ3 DQ4
{%- for axis in ("I", "Q") %}
+ S{{ axis }}0 SB{{ axis }}0 S{{ axis }}1 SB{{ axis }}1 S{{ axis }}2 SB{{ axis }}2 S{{ axis }}3 SB{{ axis }}3 DX{{ axis }} DXB{{ axis }}
{%- endfor %}
+ VDD VSS code_drivers
* common-mode sense: the replica pair of the tail array takes its gate at the input common
* mode, from the midpoint of two equal resistors across each axis input
XRIP IP VCM VSS rppd {{ sense }}
XRIN VCM IN VSS rppd {{ sense }}
XRQP QP VCM VSS rppd {{ sense }}
XRQN VCM QN VSS rppd {{ sense }}
.ends
