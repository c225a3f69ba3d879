loads DC bench, {{ corner }} at 27 C, {{ current }} A drawn from each output
* each output sinks the load current of the core's operating point, 16 unit currents

.lib {{ models }}/cornerRES.lib {{ corner }}
.include {{ netlist }}
.temp 27

XL OUTP OUTN VDD VSS loads
VDD VDD 0 {{ supply }}
VVSS VSS 0 0
IP OUTP 0 {{ current }}
IN OUTN 0 {{ current }}

.control
set num_threads=1
set numdgt=8
op
let load_p = (v(vdd) - v(outp)) / {{ current }}
let load_n = (v(vdd) - v(outn)) / {{ current }}
print load_p load_n
.endc

.end
