* ritog_case, extracted by Magic
.subckt ritog_case CLK Q VDD VSS
X0 mb__a_1_1t0 CLK VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=0.2475p ps=1.49u w=0.5u l=0.13u pre_layout=0
X1 Q mb__a_1_1t1 VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.9u l=0.13u pre_layout=0
X2 VDD mb__a_1_1t2 d VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.9u l=0.13u pre_layout=0
X3 d CLK VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=0.2475p ps=1.49u w=0.5u l=0.13u pre_layout=0
Rw0 mb__a_1_1t0 mb 10
Rw1 mb mb__a_1_1t1 20
Rw2 mb mb__a_1_1t2 30
Rw3 mb__a_1_1t1 mb__a_1_1t2 50
Rw4 d VSS 1meg
Cw0 mb VSS 1e-15
Cw1 mb__a_1_1t1 d 5e-16
.ends ritog_case
