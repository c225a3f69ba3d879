code_drivers switch bench, bit {{ bit.index }} of axis I on {{ bit.cells }} x {{ bit.load }}, {{ corner }} at {{ temperature }} C and {{ supply }} V
* The product netlist of the drivers switches its selector cells, which sit between ideal loads
* and ideal tail sinks.  The bit comes from an sg13g2_inv_1 fed by a pulse of {{ edge }} edges;
* every other input is held low.

.lib {{ models }}/cornerMOSlv.lib {{ corner }}
.lib {{ models }}/cornerRES.lib res_typ
.include {{ stdcells }}
{%- for netlist in netlists %}
.include {{ netlist }}
{%- endfor %}
.temp {{ temperature }}
.options itl1=200 itl2=100

* drivers, and the bit from a standard cell: high from {{ rise_at }} to {{ fall_at }}
XDRV {{ driver_nodes | join(" ") }} code_drivers
XEDGE {{ input }} EDGE VDD 0 sg13g2_inv_1
VEDGE EDGE 0 PULSE({{ supply }} 0 {{ rise_at }} {{ edge }} {{ edge }} {{ high_for }} {{ period }})

* selector cells on the bit's select lines, each with its own tail sink
{%- for index in range(bit.cells) %}
XCELL{{ index }} TAIL{{ index }} {{ s }} {{ sb }} INP INN OUTP OUTN 0 {{ bit.load }}
ITAIL{{ index }} TAIL{{ index }} 0 {{ tail_current }}
{%- endfor %}

* loads, inputs and supply
RLP VDD OUTP {{ load }}
RLN VDD OUTN {{ load }}
VINP INP 0 {{ common_mode }}
VINN INN 0 {{ common_mode }}
VDD VDD 0 {{ supply }}

.control
set num_threads=1
set numdgt=8
tran {{ step }} {{ stop }}

* where S and SB cross after the rising and after the falling bit
meas tran time_rise WHEN v({{ s | lower }})=v({{ sb | lower }}) TD={{ rise_at }} CROSS=1
meas tran time_fall WHEN v({{ s | lower }})=v({{ sb | lower }}) TD={{ fall_at }} CROSS=1
meas tran cross_rise FIND v({{ s | lower }}) AT=time_rise
meas tran cross_fall FIND v({{ s | lower }}) AT=time_fall

* dip of each tail below its level just before the edge, over the half period after it
let after_rise = (time ge {{ rise_at }}) * (time lt {{ fall_at }})
let after_fall = time ge {{ fall_at }}
{%- for index in range(bit.cells) %}
meas tran base_rise_{{ index }} FIND v(tail{{ index }}) AT={{ before_rise }}
meas tran base_fall_{{ index }} FIND v(tail{{ index }}) AT={{ before_fall }}
let dip_rise_{{ index }} = base_rise_{{ index }} - vecmin(v(tail{{ index }}) + 10 * (1 - after_rise))
let dip_fall_{{ index }} = base_fall_{{ index }} - vecmin(v(tail{{ index }}) + 10 * (1 - after_fall))
print dip_rise_{{ index }} dip_fall_{{ index }}
{%- endfor %}
.endc

.end
