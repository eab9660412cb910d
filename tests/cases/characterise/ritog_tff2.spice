* ritog_tff2.spice  Divider netlist shaped as signoff extract writes it
.subckt ritog_tff2 CLK Q QN VDD VSS
X0 ckn CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X1 ckp ckn VDD VDD sg13_lv_pmos w=0.9u l=0.13u
X2 ma ckp d VSS sg13_lv_nmos w=0.6u l=0.13u
X3 mb ma VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X4 s1 ckn mb VSS sg13_lv_nmos w=0.6u l=0.13u
X5 s2 s1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u
X6 d s2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X7 Q s1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X8 QN s2 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
X9 d s2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u
Cw0 CLK ckn 4.7e-16
Cw1 s2 VSS 7.6e-16
.ends
