* Source voltage of one comparator-style input device at the pair current, against its gate level
* Run: ngspice -b benches/probes/pair_source.sp from a folder holding the kit's .spiceinit
.lib cornerMOSlv.lib mos_ss
.param vgate=1.0
.temp -40
vdd d 0 1.14
vg g 0 {vgate}
xm d g s 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
itail s 0 31u
.control
set num_threads=1
foreach level 1.0 0.74
  alterparam vgate = $level
  reset
  op
  echo "gate = $level"
  print v(s)
end
.endc
.end
