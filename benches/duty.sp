cml2cmos duty bench: a 2 GHz sine of 200 mVpp differential at the inputs, from the operating point
* LO and LOB each drive one sg13g2_inv_4 of the kit's standard cells. The transient starts from
* the DC operating point at full VDD, where the duty loops already hold LO and LOB at VDD/2, and
* the post script serac/comparator/duty.py reads the 8 cycles after 20 ns.
XDUT INP INN LO LOB IREF VDDC VSS cml2cmos
XLO YLO LO VDD VSS sg13g2_inv_4
XLOB YLOB LOB VDD VSS sg13g2_inv_4
VDD VDD 0 {vdd}
VVSS VSS 0 0
* the comparator's own supply current flows through VDUT
VDUT VDD VDDC 0
IREF IREF VSS 25u

* Input common mode: the rotator's output common mode at this run's corner, temperature and
* supply, from the rotator's own loads carrying half the core's tail current each. 1.008 mA is
* 16 units of 63.0 uA, the tail array's unit current at tt (doc/tail_bias.rst); when the tail
* array changes, set it again from that table. Over the corners and the operating range the
* unit current moves by -1.9 % to +3.4 %, about 10 mV of common mode at most, which the
* comparator's coupling capacitors do not pass.
XCM CMP CMN VDD VSS loads
ICMP CMP VSS 1.008m
ICMN CMN VSS 1.008m
ECM CM VSS CMP VSS 1
VINP INP CM sin(0 0.05 2G)
VINN INN CM sin(0 -0.05 2G)

.include sg13g2_stdcell.spice

* KLU ran the rc-extracted comparator four times faster with the same figures
* (test_klu_against_the_default_solver in tests/test_cml2cmos.py compares the two solvers)
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 25n
wrdata duty_wave.txt v(lo) v(lob) v(vdd)
meas tran idd avg i(vdut) from=20n to=24n
let idd_ma = idd * 1000
let input_cm = v(cm)[0]
print idd_ma input_cm
rusage time
.endc
.end
