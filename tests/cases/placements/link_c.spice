* ritog_case, extracted by Magic
.subckt ritog_other A VSS
Cw0 mb VSS 9f
.ends ritog_other
.subckt ritog_case CLK Q VDD VSS
X0 mb CLK VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=0.2475p ps=1.49u w=0.5u
+ l=0.13u pre_layout=0
X1 Q mb VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.9u l=0.13u pre_layout=0
X2 d mbx VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=0.2475p ps=1.49u w=0.5u l=0.13u pre_layout=0
Cw0 mb VSS 1e-15
Cw1 mb d 5e-16
Cw2 CLK mb 0.25f
Cw3 d VSS 3e-15
Cw4 mbx VSS 7e-15
.ends ritog_case
