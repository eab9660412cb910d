* ritog_tspc2.spice  TSPC netlist shaped as signoff extract writes it
* ==============================================================
.subckt ritog_tspc2 CLK Q QN VDD VSS
X0 ckn CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 VDD CLK ckn VDD sg13_lv_pmos w=0.75u l=0.13u
X2 cki ckn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X3 VDD ckn cki VDD sg13_lv_pmos w=0.75u l=0.13u
X4 VDD f x1 VDD sg13_lv_pmos w=0.75u l=0.13u
X5 x1 f VDD VDD sg13_lv_pmos w=0.75u l=0.13u
X6 a cki x1 VDD sg13_lv_pmos w=0.835u l=0.13u
X7 a f VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X8 b cki VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X9 x2 cki b VSS sg13_lv_nmos w=0.5u l=0.13u
X10 VSS a x2 VSS sg13_lv_nmos w=0.5u l=0.13u
X11 f b VDD VDD sg13_lv_pmos w=0.9u l=0.13u
X12 x3 cki f VSS sg13_lv_nmos w=0.6u l=0.13u
X13 VSS b x3 VSS sg13_lv_nmos w=0.6u l=0.13u
X14 fn f VSS VSS sg13_lv_nmos w=0.67u l=0.13u
X15 VDD f fn VDD sg13_lv_pmos w=0.6u l=0.13u
X16 fp fn VSS VSS sg13_lv_nmos w=0.325u l=0.13u
X17 VDD fn fp VDD sg13_lv_pmos w=0.49u l=0.13u
X18 QN fn VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X19 QN fn VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X20 Q fp VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X21 VDD fp Q VDD sg13_lv_pmos w=0.6u l=0.13u
Cw0 f x1 3.1e-16
Cw1 a b 2.7e-16
.ends ritog_tspc2
