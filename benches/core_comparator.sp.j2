rotator core driving cml2cmos: table entry {{ entry.entry }} (D_I = {{ code_i }}, D_Q = {{ code_q }}) at {{ point.name }}
.lib {{ models }}/cornerMOSlv.lib mos_{{ point.process }}
.lib {{ models }}/cornerRES.lib res_{{ point.res }}
.lib {{ models }}/cornerCAP.lib cap_typ
.include {{ stdcells }}
.include {{ core }}
.include {{ comparator }}
.temp {{ point.temp }}
.param vdd={{ point.vdd }}

* supplies
VDD VDD 0 {vdd}
VVSS VSS 0 0
* the comparator's own supply current flows through VDUT
VDUT VDD VDDC 0

* rotator core
XCORE IP IN QP QN DI0 DI1 DI2 DI3 DI4 DQ0 DQ1 DQ2 DQ3 DQ4 IBIAS INP INN VDD VSS rotator_core
IBIAS VDD IBIAS {{ bias }}

* I and Q, Q lagging
VIP IP 0 sin({{ common_mode }} {{ peak }} {{ frequency }})
VIN IN 0 sin({{ common_mode }} {{ -peak }} {{ frequency }})
VQP QP 0 sin({{ common_mode }} {{ peak }} {{ frequency }} 0 0 -90)
VQN QN 0 sin({{ common_mode }} {{ -peak }} {{ frequency }} 0 0 -90)

* code bits
{%- for name, level in bits %}
XB{{ name }} {{ name }} {{ "VDD" if level else "VSS" }} VDD VSS sg13g2_buf_1
{%- endfor %}

* comparator and its loads
XDUT INP INN LO LOB IREF VDDC VSS cml2cmos
IREF IREF VSS {{ iref }}
XLO YLO LO VDD VSS sg13g2_inv_4
XLOB YLOB LOB VDD VSS sg13g2_inv_4
XLO2 ZLO YLO VDD VSS sg13g2_inv_4
XLOB2 ZLOB YLOB VDD VSS sg13g2_inv_4

* Start the core's bias diode and outputs near their operating point. Without this the
* operating point falls to gmin stepping, because IBIAS first meets a diode at 0 V.
.nodeset v(ibias)=0.39 v(inp)=0.89 v(inn)=0.89
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {{ stop }}
wrdata {{ wave_file }} v(lo) v(lob) v(vdd) v(inp) v(inn) i(vdut)
rusage time
.endc
.end
