{{ cell }} coupling bench, {% for port, volts in controls %}{{ port }}={{ volts }} V{{ ", " if not loop.last }}{% endfor %}
* the extracted cell between ideal loads and an ideal tail sink, tt corner at 27 C

{% include "selector_circuit.sp.j2" %}

.control
set num_threads=1
set numdgt=8
ac lin 1 {{ frequency }} {{ frequency }}
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_real = real(gain)
let gain_imag = imag(gain)
print gain_real gain_imag
.endc

.end
