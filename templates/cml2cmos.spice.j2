{%- macro mos(kind, w, l, ng=1) -%}sg13_lv_{{ kind }} w={{ "%g" % w }}u l={{ "%g" % l }}u ng={{ ng }} m=1{%- endmacro -%}
{%- macro mim(side) -%}cap_cmim w={{ "%g" % side }}u l={{ "%g" % side }}u{%- endmacro -%}
{%- macro rhigh(w, l) -%}rhigh w={{ "%g" % w }}u l={{ "%g" % l }}u m=1 b=0{%- endmacro -%}
{%- set s = p.stage -%}{%- set i = p.inverter -%}{%- set u = p.sense -%}{%- set a = p.amplifier -%}
* {{ p.cell.name }}: CML to CMOS converter with a duty loop on each side, rendered from cells/cml2cmos.toml
.subckt {{ p.cell.name }} INP INN LO LOB IREF VDD VSS
* bias: IREF through the PMOS diode (side P) gives the PMOS gate bias, and the leg (side N) feeds
* the NMOS diode VBN, drawn as one half on each side
XBD IREF IREF VDD VDD {{ mos("pmos", p.bias.diode_w, p.bias.diode_l) }}
XBL VBN IREF VDD VDD {{ mos("pmos", p.bias.leg_w, p.bias.diode_l) }}
XBNP VBN VBN VSS VSS {{ mos("nmos", p.bias.nmos_w / 2, p.bias.nmos_l) }}
XBNN VBN VBN VSS VSS {{ mos("nmos", p.bias.nmos_w / 2, p.bias.nmos_l) }}
{%- for side, pin, out in (("P", "INP", "LO"), ("N", "INN", "LOB")) %}

* side {{ side }}: {{ pin }} to {{ out }}
{%- set count = s.count %}{% set odd = (count - s.loop_stage + i.sizes | length) is odd %}
{%- for k in range(1, count + 1) %}
{%- set input = pin if k == 1 else "O%d%s" % (k - 1, side) %}
* push-pull stage {{ k }}, NMOS gate biased {{ "from the loop" if k == s.loop_stage else "from its own output" }}
XC{{ k }}N{{ side }} {{ input }} GN{{ k }}{{ side }} {{ mim(s.coupling) }}
XC{{ k }}P{{ side }} {{ input }} GP{{ k }}{{ side }} {{ mim(s.coupling) }}
XR{{ k }}N{{ side }} {{ ("CTL" if k == s.loop_stage else "O%d" % k) ~ side }} GN{{ k }}{{ side }} VSS {{ rhigh(s.bias_w, s.bias_l) }}
XR{{ k }}P{{ side }} IREF GP{{ k }}{{ side }} VSS {{ rhigh(s.bias_w, s.bias_l) }}
{%- set first = k == 1 %}
XM{{ k }}N{{ side }} O{{ k }}{{ side }} GN{{ k }}{{ side }} VSS VSS {{ mos("nmos", s.first_n_w if first else s.n_w, s.l, s.first_ng if first else 1) }}
XM{{ k }}P{{ side }} O{{ k }}{{ side }} GP{{ k }}{{ side }} VDD VDD {{ mos("pmos", s.first_p_w if first else s.p_w, s.l, s.first_ng if first else 1) }}
{%- endfor %}
* inverters
{%- for inverter in i.sizes %}
{%- set input = "O%d%s" % (count + loop.index0, side) %}
{%- set output = out if loop.last else "O%d%s" % (count + loop.index, side) %}
XI{{ loop.index }}N{{ side }} {{ output }} {{ input }} VSS VSS {{ mos("nmos", inverter[0], i.l) }}
XI{{ loop.index }}P{{ side }} {{ output }} {{ input }} VDD VDD {{ mos("pmos", inverter[1], i.l) }}
{%- endfor %}
* sensed node ({{ out }} + VDD)/2 and the 3:1 reference
XRS1{{ side }} {{ out }} SEN{{ side }} VSS {{ rhigh(u.unit_w, u.unit_l) }}
XRS2{{ side }} VDD SEN{{ side }} VSS {{ rhigh(u.unit_w, u.unit_l) }}
XCS{{ side }} SEN{{ side }} VSS {{ mim(u.sensed_c) }}
XRD1{{ side }} VDD REF{{ side }} VSS {{ rhigh(u.unit_w, u.unit_l) }}
XRD2{{ side }} REF{{ side }} DA{{ side }} VSS {{ rhigh(u.unit_w, u.unit_l) }}
XRD3{{ side }} DA{{ side }} DB{{ side }} VSS {{ rhigh(u.unit_w, u.unit_l) }}
XRD4{{ side }} DB{{ side }} VSS VSS {{ rhigh(u.unit_w, u.unit_l) }}
XCR{{ side }} REF{{ side }} VSS {{ mim(u.reference_c) }}
* error amplifier: the loop raises CTL when the sensed node is above the reference
{%- for half in ("A", "B") %}
XA1{{ half }}{{ side }} AD{{ side }} {{ ("SEN" if odd else "REF") ~ side }} AT{{ side }} VSS {{ mos("nmos", a.pair_w / 2, a.pair_l) }}
XA2{{ half }}{{ side }} AE{{ side }} {{ ("REF" if odd else "SEN") ~ side }} AT{{ side }} VSS {{ mos("nmos", a.pair_w / 2, a.pair_l) }}
{%- endfor %}
XAT{{ side }} AT{{ side }} VBN VSS VSS {{ mos("nmos", a.tail_w, a.tail_l) }}
XAL1{{ side }} AD{{ side }} AD{{ side }} VDD VDD {{ mos("pmos", a.load_w, a.load_l) }}
XAL2{{ side }} AE{{ side }} AD{{ side }} VDD VDD {{ mos("pmos", a.load_w, a.load_l) }}
XAO{{ side }} CTL{{ side }} AE{{ side }} VDD VDD {{ mos("pmos", a.output_w, a.output_l, a.output_ng) }}
XAS{{ side }} CTL{{ side }} VBN VSS VSS {{ mos("nmos", a.sink_w, a.sink_l) }}
XCM{{ side }} CTL{{ side }} AZ{{ side }} {{ mim(a.miller_c) }}
{%- for unit in range(1, a.zero_units + 1) %}
XRZ{{ unit }}{{ side }} AZ{{ side }} AE{{ side }} VSS {{ rhigh(s.bias_w, s.bias_l) }}
{%- endfor %}
{%- endfor %}
.ends
