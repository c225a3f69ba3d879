* hand_case: a selector-shaped cell, with the hand calculation of its C_diff in tests/test_coupling.py
.SUBCKT hand_case TAIL S SB INP INN OUTP OUTN VSS
X0 OUTN INP cb VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 OUTP INP ca VSS sg13_lv_nmos ad=0.17p pd=1.68u
+ as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X2 ca S TAIL VSS sg13_lv_nmos w=1u l=0.13u
X3 cb SB TAIL VSS sg13_lv_nmos w=1u l=0.13u
Rfloat0 net_0_47 0 1e15
* direct couplings, 1.3 fF and 1.2 fF
C0 INP OUTP 1.0f
Cw1 OUTP INP 0.3fF $ the same pair in the other order
Cw2 INN OUTN 1.2e-15
* crossed couplings, 0.1 fF and 0.2 fF
Cw3 INP OUTN 0.05f m=2
Cw4 OUTP
+ INN 200a
* couplings outside the figure
Cw5 INP INN 1.76792e-15
Cw6 OUTN OUTP c = 1.73434f
Cw7 OUTN VSS 7.7672e-16
.ENDS hand_case
