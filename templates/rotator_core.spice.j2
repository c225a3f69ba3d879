* provisional
.subckt {{ p.cell.name }} IP IN QP QN DI0 DI1 DI2 DI3 DI4 DQ0 DQ1 DQ2 DQ3 DQ4 IBIAS OUTP OUTN VDD VSS
{%- for axis, positive, negative in (("I", "IP", "IN"), ("Q", "QP", "QN")) %}
{%- set inputs = positive ~ " " ~ negative %}
X{{ axis }}0 T{{ axis }}0 S{{ axis }}0 SB{{ axis }}0 {{ inputs }} OUTP OUTN VSS selector_w1
X{{ axis }}1 T{{ axis }}1 S{{ axis }}1 SB{{ axis }}1 {{ inputs }} OUTP OUTN VSS selector_w2
X{{ axis }}2 T{{ axis }}2 S{{ axis }}2 SB{{ axis }}2 {{ inputs }} OUTP OUTN VSS selector_w4
X{{ axis }}3A T{{ axis }}3A S{{ axis }}3 SB{{ axis }}3 {{ inputs }} OUTP OUTN VSS selector_w4
X{{ axis }}3B T{{ axis }}3B S{{ axis }}3 SB{{ axis }}3 {{ inputs }} OUTP OUTN VSS selector_w4
X{{ axis }}X T{{ axis }}X DX{{ axis }} DXB{{ axis }} {{ inputs }} OUTP OUTN VSS selector_x
{%- endfor %}
XT TI0 TI1 TI2 TI3A TI3B TIX TQ0 TQ1 TQ2 TQ3A TQ3B TQX IBIAS VCM VDD VSS tail_array
XL OUTP OUTN VDD VSS loads
XD DI0 DI1 DI2 DI3 DI4 DQ0 DQ1 DQ2 DQ3 DQ4 SI0 SBI0 SI1 SBI1 SI2 SBI2 SI3 SBI3 DXI DXBI SQ0 SBQ0 SQ1 SBQ1 SQ2 SBQ2 SQ3 SBQ3 DXQ DXBQ VDD VSS code_drivers
XVI1 IP VCM VSS rppd w=0.5u l=20u m=1 b=0
XVI2 VCM IN VSS rppd w=0.5u l=20u m=1 b=0
XVQ1 QP VCM VSS rppd w=0.5u l=20u m=1 b=0
XVQ2 VCM QN VSS rppd w=0.5u l=20u m=1 b=0
.ends
