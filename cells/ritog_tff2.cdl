* ritog_tff2.cdl  Static CMOS master-slave toggle divider
* ==============================================================
* Negative-edge: the master is transparent while CLK is high, Q changes
* on the falling edge. D, an inverter of the slave's S2, feeds the master.

.SUBCKT ritog_tff2 CLK Q QN VDD VSS
*.PININFO CLK:I Q:O QN:O VDD:B VSS:B

* clock buffer, shared by both latches
MN_CK1 CKN CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MP_CK1 CKN CLK VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MN_CK2 CKP CKN VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MP_CK2 CKP CKN VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1

* master latch, transparent while CLK is high
MN_M_PASS MA CKP D VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MP_M_PASS MA CKN D VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MN_M_HOLDC MA CKN M_XN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_M_HOLDD M_XN MB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP_M_HOLDC MA CKP M_XP VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MP_M_HOLDD M_XP MB VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MN_M_FWD MB MA VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MP_M_FWD MB MA VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1

* slave latch, transparent while CLK is low
MN_S_PASS S1 CKN MB VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MP_S_PASS S1 CKP MB VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MN_S_HOLDC S1 CKP S_XN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_S_HOLDD S_XN S2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP_S_HOLDC S1 CKN S_XP VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MP_S_HOLDD S_XP S2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MN_S_FWD S2 S1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MP_S_FWD S2 S1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1

* feedback inverter, driving the master's input
MN_FB D S2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MP_FB D S2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1

* output buffers, off the loop
MN_Q Q S1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP_Q Q S1 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
MN_QN QN S2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP_QN QN S2 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ENDS
