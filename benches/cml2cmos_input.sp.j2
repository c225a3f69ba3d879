cml2cmos input capacitance at 2 GHz, one pin driven, the other held at the common mode
{% include "cml2cmos_point.sp.j2" %}
.include {{ netlist }}

XDUT INP INN LO LOB IREF VDD VSS cml2cmos
XLO YLO LO VDD VSS sg13g2_inv_4
XLOB YLOB LOB VDD VSS sg13g2_inv_4
VDD VDD 0 {vdd}
VVSS VSS 0 0
IREF IREF VSS {{ iref }}
* the sine serves the transient, a second estimate from the reactive current
VINP INP 0 dc {{ input_cm }} ac 1 sin({{ input_cm }} {{ tran_peak }} 2G)
VINN INN 0 dc {{ input_cm }} ac 0

.control
set num_threads=1
ac lin 1 2e9 2e9
let inp_real = real(i(vinp))
let inp_imag = imag(i(vinp))
print inp_real inp_imag
alter vinp ac = 0
alter vinn ac = 1
ac lin 1 2e9 2e9
let inn_real = real(i(vinn))
let inn_imag = imag(i(vinn))
print inn_real inn_imag
set wr_singlescale
set wr_vecnames
tran 1p 3n
wrdata input_tran.txt i(vinp)
.endc
.end
